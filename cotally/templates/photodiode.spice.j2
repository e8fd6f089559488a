.subckt photodiode PD VSS
{{ diode("XD1", "VSS", "PD", "photodiode") }}
.ends
