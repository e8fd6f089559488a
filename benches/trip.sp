* trip: comparator trip point against VREF, swept slowly through it
XDUT PD VREF VBN GR CMP VDD VSS comparator
XREF VBN VSS biasref
VDD VDD 0 {vdd}
VSS VSS 0 0
VREF VREF 0 {vref}
VBIAS VBIAS 0 {vdd}
IBIAS VBIAS VBN {ibias}
VGR GR 0 {vdd}
VPD PD VREF 0
.csparam half={vdd/2}

.control
dc VPD 0.15 -0.15 -0.0005
meas dc offset when v(CMP)=$&half cross=1
echo "vtrip = $&offset"
.endc
.end
