# Counter bit cells

Each counter bit keeps its value in a cross-coupled SRAM pair and a copy of it on a MOS-capacitor DRAM node A. A transmission gate joins A to a buffer on the SRAM while Clk is low. During a pulse the counter clock opens that gate (HOLD), then enables the write stacks (WRITE), so every bit toggles from the values that A held before the pulse. A toggle writes NOT A into the SRAM through two NMOS pull-downs, one on each side, in series with the bit's toggle condition and WRITE.

## Counter clock

counterclk is self-timed. HOLDB is NOR(Clk, WRITE delayed) and HOLD its inverse, and WRITE is AND(Clk, HOLD delayed), each delay being two inverters. WRITE can therefore rise only once HOLD has risen, and HOLD can fall only once WRITE has fallen, whatever the Clk edge rate. A first cut that took both from delayed copies of Clk lost toggles with 1 ns Clk edges at tt and ff, because the margin was two inverter delays against a slow input.

## Memory bit

We met two ways in which the SRAM can be disturbed after a write:

- When HOLD falls, the old charge on A meets the new value. The gate is fed from a buffer, never from Q, so A is recharged by the buffer and the SRAM does not see it. The read port takes the same buffered copy (QA), so its gates and route load the buffer and not the SRAM node.
- When A changes, the stack device that it opens joins the high SRAM side to the stack's inner nodes, which the write left at VSS. The characterisation run records how far the high side dips while A changes, and sizing fails below 0.75 VDD. The worst figures are 0.895 VDD on SKY130 and 0.906 VDD on SG13G2, both at ff, 85 C, 0.9 VDD. The dip grows with the stack's width. Since the SG13G2 lines carry their finger counts (2026-12-22), a minimum SG13G2 SRAM keeps 0.930 VDD at ss/85 C with its own stack, 0.798 VDD with a 2 um one and 0.690 VDD with a 3 um one (0.946, 0.769 and 0.624 VDD before).

The SRAM has a pull-up three times the minimum length and a pull-down twice the minimum width. The weak pull-up lets the write stack stay narrow (0.18 um on SG13G2, where a minimum cell needs 0.505 um).

The switch lengths come from an off-current run at 85 C and 0.9 VDD on the fast corner. The shortest length within 1.5 times the least leakage, or under 1 pA, is taken. SG13G2's NMOS leaks more as it gets longer (0.48 nA at 0.13 um, 5.8 nA at 1 um), so its NMOS switch stays at the minimum length.

The capacitor is a PMOS with source, drain and body at VDD. Its side comes from the droop equation, dV = (Q_step + I_leak · 1 us) / C_A, with the step, leakage and node capacitance taken from a characterisation run of one bit at each condition. The closing loop then runs the hold bench at the three corners and at 85 C, 0.9 VDD, and grows the capacitor until the 3 % target is met.

## Sizes

From `make size` (sizing/KIT.toml). Width and length in um.

| Role | SKY130 | SG13G2 |
|---|---|---|
| SRAM pull-down | 0.84 / 0.15 | 0.30 / 0.13 |
| SRAM pull-up | 0.42 / 0.45 | 0.15 / 0.39 |
| write stack, each device | 0.42 / 0.15 | 0.18 / 0.13 |
| switch NMOS | 0.42 / 0.18 | 0.15 / 0.13 |
| switch PMOS | 0.42 / 0.50 | 0.15 / 0.75 |
| DRAM capacitor | 0.985 / 0.985 | 2.125 / 2.125 |

The SG13G2 stack is 0.175 um by the equation and is rounded up to 0.18 um, because the kit's PCell draws a finger under 0.3 um that is no multiple of 10 nm without contacts (design review T4).

Hold droop is the change of A over 1 us from just before the isolating edge, the worst of Dum and B0 storing 0 and 1, as a share of VDD. It is counted in either direction, because the isolation step can move a stored 0 below VSS, and a figure that reads low would hide it. The hold bench runs on the nine-bit counter, and its results are in `doc/counter.md`.
