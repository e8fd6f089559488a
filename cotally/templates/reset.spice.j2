.subckt reset PD CLKB GR VDD
{{ pfet("XP1", "PD", "CLKB", "VDD", "VDD", "reset_p", fingers=3) }}
{{ pfet("XP2", "PD", "GR", "VDD", "VDD", "global_p") }}
.ends
