.subckt frontend PD VREF VBN GR RS CS CLK CLK_INT VDD VSS
XCMP PD VREF VBN GR CMP VDD VSS comparator
XOS CMP CLK CLKB VDD VSS oneshot
XRST PD CLKB GR VDD reset
XSEL CLK RS CS CLK_INT VDD VSS selgate
.ends
