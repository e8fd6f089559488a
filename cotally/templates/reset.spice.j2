.subckt reset PD CLKB GR VDD
{{ pfet("XP1", "PD", "CLKB", "VDD", "VDD", "reset_p") }}
{{ pfet("XP2", "PD", "GR", "VDD", "VDD", "global_p") }}
.ends
