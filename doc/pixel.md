# Pixel

The pixel joins the front end, the nine-bit counter memory, the read port and the photodiode. The front end turns the photocurrent into Clk pulses, the counter counts them in Gray code, and the read port drives the code onto the column bus while the pixel is selected. The same cells are emitted for SKY130 and SG13G2, and the SKY130 pixel is laid out (doc/floorplan.md).

## Ports

| Pin | Dir | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V (SKY130) or 1.2 V (SG13G2) |
| PD | inout | sense node, where the bench attaches the photocurrent |
| VREF | in | comparator reference (operating point in the sizing record) |
| VBN | in | comparator bias, from the column's bias reference |
| GR | in | low: PD held at VDD, comparator off; high: integrate |
| CLR | in | high: counter cleared |
| RS, CS | in | row and column select, Select = RS AND CS |
| D7 to D0 | out | tri-state, NOT B7 to NOT B0 while Select is high |

The top cell also labels CLK_INT (Clk after the Select gate), Q_DUM, Q_B0 to Q_B7 and A_B0, so that the benches probe them as v(xdut.NET) on the schematic and on the extracted layout alike.

## Read port

The read port is eight tri-state inverters with their enable devices next to the bus, and a NAND and an inverter that make Select from RS and CS. Each bit drives the inverse of its SRAM node Q, so the bus carries the inverted Gray code. We chose that polarity because Q is the only node of the bit that the counter brings out, and a buffered true output would cost two more devices a bit. A bench that reads D must invert it before the comparison with the model.

The drivers are sized for one column of the 4x4 tile: four drivers of 1.5 fF each, four pixel pitches of met2 at 0.2 fF/um and 5 fF for the reader at the tile edge, 32.2 fF in all. A stack of two devices must swing that load by VDD/2 within 10 ns, a fifth of the 50 ns access row, with the weakest device current of the sizing record's six conditions. Minimum devices do it in 0.55 ns (nfet) and 1.2 ns (pfet) on SKY130, so both are recorded as a bound (`[readport]` of the sizing record).

## Benches

| Bench | Row | Cell | What it does |
|---|---|---|---|
| count (pixelcount) | count_errors | pixel | 255 spikes from CLR with Select low, at the photocurrent for 100 ns, 1 us and 10 us; the nine Q nets sampled a quarter period after each fall of CLK_INT and compared with the model |
| clkwidth | clk_width_ratio | pixel and counter | the second pulse on CLK_INT at 100 ns and 10 us, the narrower over the counter's toggle width (the bisection of the togglewidth bench on its own counter instance) |
| linearity | nonlinearity | pixel | the period at seven photocurrents, 100 ns to 10 us |
| power | supply_current | pixel | mean VDD current over ten spikes at a 1 us period |
| trip | trip_sigma | comparator | 40 mismatch samples, PD swept slowly through VREF |

The loop makes its own pulses, which have no breakpoint, so every pixel bench runs with gear integration, trtol 1 and reltol 1e-4 (1e-5 for linearity), and a maximum step of a fortieth of the period and at most 25 ns (a four-hundredth and at most 2.5 ns for linearity and power). Looser settings misbehave on the pixel. At reltol 1e-3 the one-shot fired twice within 8 ns at 100 ns on the schematic, trapezoidal integration miscounted at 10 us, and on the extracted pixel a 250 ns step at 10 us miscounted from the 57th spike (199 codes wrong), where a 25 ns step held all 255.

The count bench first runs three spikes to find the period, and then runs to half a period past the 255th spike. It writes the number of CLK_INT falls that it found, and `cotally.measure.count` fails a run that found fewer than 255.

## Results on the extracted SKY130 pixel

These figures come from `signoff sim signoff/pixel_sky130.toml BENCH --corner CORNER` on the extracted pixel, with the chain closed at 3.3 toggle widths (the sign-off run of the final layout replaces them in the closing note of this work).

| Row | tt | ss/85 C | ff/-40 C | Limit |
|---|---|---|---|---|
| clk_width_ratio, chain at 0.7 um | 2.17 | 1.91 | 2.33 | at least 2 |
| trip_sigma (mV) | 7.05 | 7.12 | 7.08 | at most 10 |
| supply_current (uA) | 3.68 | | | at most 5 |
| nonlinearity (%) | 4.53 | | | at most 3 |

The extracted counter needs 598, 862 and 443 ps to toggle against 233, 358 and 157 ps on its schematic, while the Clk on CLK_INT widens only from 808, 988 and 660 ps to 1309, 1645 and 1040 ps. The chain closed at 2.75 toggle widths on the schematic therefore missed the ratio row at ss/85 C, and the closing now aims at 3.3.

The dead time grew from 5.6 ns on the schematic to 11.6 ns at tt, because the comparator's first-stage output X carries 3.64 fF of wiring and the drain junctions of five fingers, against one small gate on the schematic. The delay on the ramp grows with the square root of that capacitance. The nonlinearity follows the dead time.

## Count runs

The nine count runs are not part of CI. One run of 255 spikes on the extracted pixel took 13 to 20 minutes on one core of this machine while other runs shared it, about 3 s a spike against the 0.25 s a spike of the budget, so the nine runs would take over an hour on two cores. The runs made so far, at tt:

| Period | Maximum step | Errors | Time |
|---|---|---|---|
| 100 ns | 2.5 ns | 0 | 13 min 31 s |
| 1 us | 25 ns | 0 | 14 min 37 s |
| 10 us | 250 ns | 199 | 15 min 39 s |
| 10 us | 25 ns | 0 | 19 min 42 s |

The bench is listed in signoff/pixel_sky130.toml under the name pixelcount, which no row reads, and is run with `signoff sim signoff/pixel_sky130.toml pixelcount --corner CORNER --at period=PERIOD`.

## SG13G2

The SG13G2 pixel is emitted and holds LVS between its two netlist paths, but its schematic does not simulate as a loop. The power bench stopped with a time step too small on PD at 2.9 us (25 ns step) and on CLKB at 8.1 us (2.5 ns step), and the count bench on the comparator tail's series node. The devices of the SG13G2 schematic carry no junction capacitance, so these nodes hold almost no charge. A tiny capacitance on every node (cshunt 0.01 fF) let 20 spikes at 100 ns count correctly at 2.8 s a spike, but 0.1 fF miscounted from the 14th spike and 10 us failed from the first, so the option was not adopted. The SG13G2 rows stay on the front end alone (`benches/linearity_frontend.sp`) until its layout exists.
