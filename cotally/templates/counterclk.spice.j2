.subckt counterclk CLK HOLD HOLDB WRITE VDD VSS
* HOLD RISES ON CLK, FALLS ONLY AFTER WRITE HAS FALLEN
* The edges that start a pulse drive nine bits and their wiring, so their devices have two fingers.
{{ nfet("XN1", "HOLDB", "CLK", "VSS", "VSS", "nor_n") }}
{{ nfet("XN1B", "HOLDB", "CLK", "VSS", "VSS", "nor_n") }}
{{ nfet("XN2", "HOLDB", "WD", "VSS", "VSS", "nor_n") }}
{{ pfet("XP1", "N1", "CLK", "VDD", "VDD", "nor_p", fingers=2) }}
{{ pfet("XP2", "HOLDB", "WD", "N1", "VDD", "nor_p", fingers=2) }}
{{ nfet("XN3", "HOLD", "HOLDB", "VSS", "VSS", "hold_n", parallel=2) }}
{{ nfet("XN3B", "HOLD", "HOLDB", "VSS", "VSS", "hold_n", parallel=2) }}
{{ pfet("XP3", "HOLD", "HOLDB", "VDD", "VDD", "hold_p", fingers=2, parallel=2) }}
{{ pfet("XP3B", "HOLD", "HOLDB", "VDD", "VDD", "hold_p", fingers=2, parallel=2) }}
* WRITE RISES ONLY AFTER HOLD HAS RISEN, FALLS ON CLK
{{ nfet("XN4", "N2", "CLK", "VSS", "VSS", "nand_n") }}
{{ nfet("XN5", "WRITEB", "HD", "N2", "VSS", "nand_n") }}
{{ pfet("XP4", "WRITEB", "CLK", "VDD", "VDD", "nand_p") }}
{{ pfet("XP5", "WRITEB", "HD", "VDD", "VDD", "nand_p") }}
{{ nfet("XN6", "WRITE", "WRITEB", "VSS", "VSS", "write_n", parallel=2) }}
{{ nfet("XN6B", "WRITE", "WRITEB", "VSS", "VSS", "write_n", parallel=2) }}
{{ pfet("XP6", "WRITE", "WRITEB", "VDD", "VDD", "write_p", fingers=2, parallel=2) }}
{{ pfet("XP6B", "WRITE", "WRITEB", "VDD", "VDD", "write_p", fingers=2, parallel=2) }}
* HOLD AND WRITE DELAYED
{{ nfet("XN7", "HDB", "HOLD", "VSS", "VSS", "chain_n") }}
{{ pfet("XP7", "HDB", "HOLD", "VDD", "VDD", "chain_p") }}
{{ nfet("XN8", "HD", "HDB", "VSS", "VSS", "chain_n") }}
{{ pfet("XP8", "HD", "HDB", "VDD", "VDD", "chain_p") }}
{{ nfet("XN9", "WDB", "WRITE", "VSS", "VSS", "chain_n") }}
{{ pfet("XP9", "WDB", "WRITE", "VDD", "VDD", "chain_p") }}
{{ nfet("XN10", "WD", "WDB", "VSS", "VSS", "chain_n") }}
{{ pfet("XP10", "WD", "WDB", "VDD", "VDD", "chain_p") }}
.ends
