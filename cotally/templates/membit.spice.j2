.subckt membit HOLD HOLDB WRITE CLR COND Q QA A AB VDD VSS
* SRAM AND CLEAR
{{ nfet("XN1", "Q", "QB", "VSS", "VSS", "sram_n") }}
{{ pfet("XP1", "Q", "QB", "VDD", "VDD", "sram_p") }}
{{ nfet("XN2", "QB", "Q", "VSS", "VSS", "sram_n") }}
{{ pfet("XP2", "QB", "Q", "VDD", "VDD", "sram_p") }}
{{ nfet("XN3", "Q", "CLR", "VSS", "VSS", "clear_n") }}
* BUFFER, DRAM SWITCH AND CAPACITOR
* The switch is fed from a buffer, not from Q, so that the old charge on A
* cannot pull the SRAM back when HOLD falls. The read port takes the same
* buffered copy QA, so that its gates and route load the buffer and not the
* SRAM node that a write must raise.
{{ nfet("XN4", "QA", "QB", "VSS", "VSS", "buffer_n") }}
{{ pfet("XP4", "QA", "QB", "VDD", "VDD", "buffer_p") }}
{{ nfet("XN5", "QA", "HOLDB", "A", "VSS", "switch_n") }}
{{ pfet("XP5", "QA", "HOLD", "A", "VDD", "switch_p") }}
{{ pfet("XC1", "VDD", "A", "VDD", "VDD", "cap_p") }}
{{ nfet("XN6", "AB", "A", "VSS", "VSS", "ainv_n") }}
{{ pfet("XP6", "AB", "A", "VDD", "VDD", "ainv_p") }}
* WRITE STACK
{{ nfet("XN7", "Q", "A", "X", "VSS", "stack_n") }}
{{ nfet("XN8", "QB", "AB", "X", "VSS", "stack_n") }}
{{ nfet("XN9", "X", "COND", "Y", "VSS", "stack_n") }}
{{ nfet("XN10", "Y", "WRITE", "VSS", "VSS", "stack_n") }}
.ends
