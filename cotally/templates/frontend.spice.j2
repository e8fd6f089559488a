.subckt frontend PD VREF VBN GR RS CS CLK CLK_INT VDD VSS
XRST PD CLKB GR VDD reset
XCMP PD VREF VBN GR CMP VDD VSS comparator
XOS CMP CLK CLKB VDD VSS oneshot
XSEL CLK RS CS CLK_INT VDD VSS selgate
.ends
