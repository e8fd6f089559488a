# Front end

The front end turns the photocurrent into Clk pulses. The sense node PD is reset to VDD and discharged by the photocurrent. When PD falls to VREF the comparator output CMP rises, the one-shot makes one Clk pulse, and the reset switch MR holds PD at VDD for that pulse. Integration starts again when MR turns off, so the comparator's own recovery is not part of the dead time. The same cells are emitted for SKY130 and SG13G2 from one set of templates and one set of Hdl21 generators.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| comparator | PD VREF VBN GR CMP VDD VSS | NMOS pair on a tail from VBN, PMOS mirror load, PMOS common-source second stage with an NMOS load from VBN |
| oneshot | CMP CLK CLKB VDD VSS | arming latch, pulse latch, three-stage delay chain, driver for MR |
| reset | PD CLKB GR VDD | MR (gate CLKB) and MG (gate GR) |
| selgate | CLK RS CS CLK_INT VDD VSS | Select latch and the gate towards the counter |
| frontend | PD VREF VBN GR RS CS CLK CLK_INT VDD VSS | the four cells above |
| photodiode | PD VSS | the kit's n+ to substrate diode |
| biasref | VBN VSS | diode-connected copy of the comparator tail, for the benches |

### Comparator

The first stage output X rests at VDD while PD is well above VREF, because the mirror copies the whole tail current and the VREF side takes none. The second stage is a PMOS common source whose device is a scaled copy of the mirror, so it trips where X meets the mirror's own level, which is the balance point of the first stage. Its NMOS load is biased from VBN at about a sixth of the tail current, and it draws current only from the trip until the comparator recovers. GR low turns the tail off through a series switch and pulls X to VDD, so the comparator then draws nothing.

The delay on a ramp comes from X having to fall from VDD to the second stage's trip level with only the first stage's differential current, which grows linearly from the balance point. On SKY130 that fall is about 0.75 V, because the PMOS threshold is near 0.8 V at these currents. The comparator study (doc/comparator_study.md) records what this costs and what was tried against it.

### One-shot

CMP's rising edge sets the pulse latch through the arming latch, and the latch clears itself through the three-stage chain, so every pulse is the chain's width whatever CMP does meanwhile. The arming latch is set only once CMP has been low with Clk low, so a CMP that stays high after a pulse cannot start another one. Each chain stage is a minimum-width inverter of longer channel, whose length is closed so that the Clk width on CLK_INT is 2.75 times the narrowest Clk pulse that toggles every bit at the narrowest corner, both taken on the parasitic-aware netlists, with the counter loaded as in the pixel: the read port on QA_B0 to QA_B7, the column load on its D lines and the pixel's wiring allowance on the Q and QA nets (Sizing below). The bare schematic once needed an aim of 3.3, because extraction widened the toggle width more than the Clk width (doc/pixel.md). The same chain cut to one stage gives less than twice that pulse, which the chain fault relies on.

Note that the one-shot does not yet fire again while CMP stays high (design review S4). That case is built with the pixel.

### Select gate

Select = RS AND CS is taken into a latch that is open only while both Clk and its delayed copy are low (NOR of the two). The counter sees the delayed Clk, and only while the latched Select is low. A pulse that has reached the counter gate therefore always finishes, and a Select edge near a Clk edge either blocks or passes a whole pulse.

## Sizing

`cotally size` sizes the front end after the counter cells. Every figure below is read from short ngspice runs at each corner, on netlists that carry what the layout will add:

- every SKY130 device carries its drain and source junctions (AD, AS, PD, PS from the drawn fingers and a 0.29 um diffusion, layout/sky130/README.md); SG13G2's model subcircuits derive their own;
- every named net carries its wiring allowance, one capacitor inside its own cell, from the `[wiring]` table of the sizing record (`cotally wiring --kit KIT`, which reads signoff's extraction of each laid-out cell; SG13G2, with no layout yet, takes the SKY130 figure of the same net scaled by the square root of the cells' estimated area ratio);
- the one-shot drives the select gate, the reset switch and the counter clock, and the loop carries the counter clock on CLK_INT and the pixel's own wiring on PD and CLK_INT.


1. The window is 20 % of the pixel area row of the locked limits, the paper's fill factor (the robust read-out paper, Section V), and the diode is the window less a 1 um ring.
2. The narrowest Clk pulse that sets and clears every bit of the counter, with the read port and the pixel's wiring on it, is found by bisection at every corner.
3. The chain stage length comes from the one-shot's Clk width at two lengths.
4. The pair and the mirror are chosen from a grid as the pair whose equation trip sigma (the kit's own mismatch formula per device type, the mirror referred by gm_p/gm_n) meets 6 mV, whose analog devices keep V_DS at least V_dsat + 0.1 V at the three corners and at 85 C, 0.9 VDD, and whose equation delay is least.
5. VREF is the lowest level on a 10 mV grid that keeps that headroom. A low VREF squeezes the tail and a high one the pair, so the window closes from both sides.
6. MR is sized for R_on C_sense at most W_clk / 5 at ss/85 C, and its driver at a quarter of its width.
7. The bias current comes from the delay equation and the dead-time budget of the nonlinearity target.

The closing then runs the whole loop at seven photocurrents and three corners, closes the chain length by root search on the Clk width ratio, grows MR until the sense node ends every pulse within 10 mV of VDD, sets VREF again for the highest current that the bias search may reach, and searches the least bias current that meets the nonlinearity target. The supply target (4 uA for the pixel, of which 15 % is kept for the counter and read port) bounds that current from above. Where no current within it meets the nonlinearity target, the bound moves to the supply row's own limit (5 uA, the same 15 % kept), because the nonlinearity margin is the one that extraction eats, and the supply target is then recorded as missed. It moves only where some VREF keeps the headroom at that current. Every search has a fixed step count.

| Target | Value |
|---|---|
| Nonlinearity, weighted fit, whole loop, worst corner | at most 2 % |
| Trip sigma, 40 samples, worst corner | at most 6 mV |
| Front-end supply current at 1 MHz | at most 3.4 uA |
| Clk width over the toggle width, narrowest corner | 2.5 to 3.0 |
| The same with the chain cut to one stage | under 2.0 |
| Sense node short of VDD when the pulse ends | at most 10 mV |
| Headroom of the comparator's analog devices | at least V_dsat + 0.1 V |

A target that is missed inside the specification's limit is recorded as missed. A figure outside a limit is written to the record under `outside_limit` with its best value, and the run exits non-zero.

## Benches

| Bench | Cell | Figures |
|---|---|---|
| linearity_frontend | frontend with photodiode and biasref | the period at seven photocurrents aimed at 98 ns to 10.2 us, written to linearity.txt and fitted by `cotally.measure.linearity`; dead time and Clk width at 98 ns; supply current at 999.8 ns (1 MHz) (the sizing closing, and the SG13G2 sign-off run until its layout exists; the SKY130 sign-off runs the same loop on the pixel, `benches/linearity.sp`) |
| trip | comparator with biasref | PD swept slowly through VREF, the trip point per mismatch sample |
| reset | frontend with photodiode and biasref | how far short of VDD PD is when the pulse ends, the period and the dead time, at 100 ns and 10 us |

Each transient has a maximum step of a four-hundredth of the period, at most 2.5 ns, because a Clk pulse that the loop makes itself has no breakpoint. The linearity bench finds its photocurrents on the netlist it runs. Two trial currents from the charge per ramp in `cells/KIT/operating.spice` (for 100 ns and 1 us) give two periods, a fit of T = Q / Iph + t_dead through them gives the charge and the dead time of that netlist at that corner, and the seven currents are aimed from that fit, past 1 us with a current added to the photocurrent that is fitted through the last two points (doc/pixel.md). The reset bench still takes its currents from the charge per ramp, so its periods shift with the sense capacitance at the other corners.
