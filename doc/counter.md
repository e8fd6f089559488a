# Counter memory

The counter memory holds the parity bit Dum and the Gray bits B0 to B7, each a membit (see `doc/counter_cells.md`), with the counter clock that makes HOLD, HOLDB and WRITE from Clk. B0 to B7 are graybits, whose ladder stages form the prefix ladder P1 to P8. P1 is Dum, taken from B0's stage with its input tied high, and each stage passes its input on while the bit below holds 0. B7 is a graybit with APREV tied high and APREVB tied low, so its condition leaves A6 out and 10000000 with Dum set wraps to zero (design review S3 and T5).

| Port | Function |
|---|---|
| CLK | counter clock input, one pulse a count |
| CLR | high: every SRAM cell and, through the closed DRAM gates, every A node cleared |
| Q_DUM, Q_B0 to Q_B7 | SRAM outputs, sampled by the count benches |
| QA_B0 to QA_B7 | buffered copies of Q_B0 to Q_B7, from the inverter that also feeds each bit's DRAM switch; the read port takes these |
| A_DUM, A_B0 | DRAM nodes of Dum and B0, read by the hold bench |
| VDD, VSS | supplies |

## Counter clock for nine bits

HOLD and HOLDB reach the DRAM switches of nine bits and WRITE their write stacks. On the SKY130 layout of this release HOLD, HOLDB and WRITE carry 26, 31 and 22 fF of wiring (`signoff extract signoff/pixel_sky130.toml counter`). The devices that start a pulse (the NOR's pull-down on CLK, the HOLD inverter and the WRITE inverter) therefore have a second device of the same size in parallel. The order of the edges does not depend on the load, because WRITE rises only after HOLD has passed through two inverters and HOLD falls only after WRITE has. `make size` checks it on the nine-bit counter schematic with the clocking bench at the three corners and at 85 C and 0.9 VDD, and fails if WRITE lies less than 50 ps inside HOLD at either edge.

## Benches

| Bench | Row | What it does |
|---|---|---|
| togglewidth | (sizing) | narrowest Clk pulse that sets and clears every bit: 16 presets, 8 bisection steps for B0 and again for each bit that the width found so far does not move |
| countclk | counter_count_errors (project) | the same bisection, then 255 pulses at a 100 ns period, twice the toggle width wide, from a clear; Dum and B0 to B7 sampled before every pulse and after the last |
| countwrap | count_wrap_errors | from each of the eight states where the next pulse writes a bit back to 0 (for B7, 10000000 with Dum set), four pulses |
| clocking | write_inside_hold, clock_levels (project) | least time by which WRITE lies inside HOLD at either edge, two pulses with 100 ps edges and two with 1 ns edges; WRITE, HOLD and HOLDB sampled in the middle of each WRITE pulse and midway between HOLD pulses |
| hold | dram_droop, dram_droop_crossing | loss of A_DUM and A_B0 over 1 us while their SRAM toggles |

The decks are written by `python -m cotally.decks` and compared with it by `tests/test_measure_count.py`. `cotally.measure.clocking` turns the clocking samples into `level_pct`, the worst distance of the three nets from their rails as a share of VDD, and fails on a missing, garbled or cut-short file or on a sample out of order. `cotally.measure.count` compares every sample with `cotally/gray.py` started from the run's own preset. An undecided level counts as an error. A missing or garbled sample line, a run with too few samples or a run whose Clk held the wrong number of pulses makes it fail.

Presets are made by holding each Q net through a switch until 1 ns, so that one netlist takes every preset by `alter`. With one counter instance for each preset the SKY130 model setup alone took a minute a run.

Two ngspice traps shaped the decks:

- ngspice-45 stepped over whole source pulses at a 5 ns maximum step (57 of 255 lost, a plain RC load showed the same), so the count run holds its step to 2.5 ns and counts the pulses that it ran from the area under CLK.
- The SG13G2 counter collapsed its time step on HOLDB with the default truncation tolerance, so every counter deck sets trtol=1.

## Results

### Area

The SKY130 counter is drawn in Magic Tcl from the sizing record, as two device rows a cell with shared diffusion and shared gates, local wiring in li1 and met1 and the clock lines in met2 (`layout/sky130/README.md`). The areas are signoff's `CELL.area_um2` from `signoff run signoff/pixel_sky130.toml --only drc,lvs,pex` on this release, where every cell passes.

| Cell | Transistors | Area (um2) |
|---|---|---|
| counterclk | 25 | 63.38 |
| membit | 16 | 35.73 |
| dumbit | 16 | 38.42 |
| graybit | 22 | 51.99 |
| bitslice | 63 | 162.41 |
| counter | 217 | 529.05 |

The counter is one row of cells 5.385 um tall and 98.2 um long, 2.4 um2 a transistor. The one-row cells of the bit-cell issue took 9.6 um2 a transistor and would have come to about 2,200 um2.

The 400 um2 target is not met. A Gray bit costs 52 um2, Dum 38 um2 and the clock buffer 63 um2. The routing channel is 3.1 um of the 5.385 um height, because each net takes one straight wire on one row and A is kept a free row away from Q, QB, X and HOLD. In the membit the long SRAM and switch pfets (0.45 and 0.5 um) stretch the nfets aligned under them and the capacitor takes 1.3 um of the p row, and the clock buffer's eighteen 0.84 um pfet fingers leave no room for an n tap above them. `layout/sky130/README.md` lists these limits with the changes that would relieve them.

### Toggle width

The narrowest Clk pulse that sets and clears every bit, from the togglewidth bisection (up to 2 ns). The bare schematic figures are those of the sizing records before this change (49996f9). The parasitic-aware ones are the records' `[aware]` figures, with device junctions and the wiring allowance. The extracted ones come from the clkwidth bench of `signoff run signoff/pixel_sky130.toml` on 866ef03 (the earlier layout gave 602, 862 and 443 ps).

| Corner | SKY130 bare | SKY130 parasitic-aware | SKY130 extracted | SG13G2 bare | SG13G2 parasitic-aware |
|---|---|---|---|---|---|
| tt | 233 ps | 567 ps | 600 ps | 276 ps | 811 ps |
| ss/85 C | 358 ps | 821 ps | 863 ps | 367 ps | 1083 ps |
| ff/-40 C | 157 ps | 414 ps | 445 ps | 210 ps | 621 ps |

B0 from the clear is not the widest case. Setting B1 and B3, where Dum falls at the same pulse, took 279 ps at tt on the SKY130 bare schematic against 215 ps for B0, and clearing a bit never needed more than setting it.

The bare schematic needed 2.4 to 2.8 times less than the extracted counter, because its devices carried no drain and source junctions and no wiring, and on the layout Q and QB of B0 carry 2.2 and 2.8 fF of wiring, which the 0.42/0.45 um SRAM pull-up charges slowly once the write stack lets go. With junctions alone the schematic gave 277, 427 and 186 ps. With the wiring allowance as well it reads 93 to 95 % of the extracted figure, so the front end's chain is now closed on it (doc/frontend.md) and `tests/test_counter_extracted.py` holds the extracted tt figure within 1.3 times the record's.

### Counter clock

Least time by which WRITE lies inside HOLD at either edge (clocking bench, 100 ps and 1 ns Clk edges).

| Condition | SKY130 schematic | SKY130 extracted | SG13G2 schematic |
|---|---|---|---|
| tt | 121 ps | 281 ps | 137 ps |
| ss/85 C | 151 ps | 346 ps | 176 ps |
| ff/-40 C | 101 ps | 231 ps | 108 ps |
| tt, 85 C, 0.9 VDD | 147 ps | | 171 ps |
| ss, 85 C, 0.9 VDD | 178 ps | | 223 ps |
| ff, 85 C, 0.9 VDD | 124 ps | | 134 ps |

The clock_levels row asks WRITE, HOLD and HOLDB to lie within 5 % of VDD of their rails in the middle of every WRITE pulse and midway between HOLD pulses. A driver that fights its opposite leaves its net short of the rail there, while a weak but unopposed driver only moves the edges. The table gives the worst sample (SKY130 extracted from `signoff sim signoff/pixel_sky130.toml clocking --corner CORNER`, schematic from the clocking bench at tt with `cotally.spice`).

| Corner | SKY130 schematic | SKY130 extracted |
|---|---|---|
| tt | 0.008 % | 0.065 % |
| ss/85 C | | 0.117 % |
| ff/-40 C | | 0.062 % |

The samples are not taken in the middle of the Clk pulse, because on the extracted counter WRITE crosses half VDD 0.47 ns after Clk at tt and 0.57 ns at ss/85 C, and the sharp pulses are 1.1 ns wide. In the middle of the Clk pulse WRITE was still at 1.62 V at tt and 0.66 V at ss/85 C (10.2 % and 63.5 %), although later in the pulse it stays above 95 % of VDD for 0.56 ns at ss/85 C.

### DRAM droop

Loss of A over 1 us, worst of Dum and B0 storing 0 and 1, as a share of VDD (hold bench on the counter). SKY130 extracted from the same sign-off run, the others from `make size` and from `signoff run signoff/pixel_sg13g2.toml --only spec`.

| Condition | SKY130 schematic | SKY130 extracted | SG13G2 schematic |
|---|---|---|---|
| tt | 2.27 % | 1.09 % | 0.60 % |
| ss/85 C | 2.79 % | 1.62 % | 0.55 % |
| ff/-40 C | 2.49 % | 0.74 % | 0.80 % |
| tt, 85 C, 0.9 VDD | 2.27 % | 1.27 % | 0.49 % |
| ss, 85 C, 0.9 VDD | 2.25 % | 1.46 % | 0.31 % |
| ff, 85 C, 0.9 VDD | 2.36 % | 1.15 % | 2.95 % |

On the earlier one-row bitslice the extracted figures were 4.6 to 5.5 %, because A ran beside Q, HOLD and the stack node X (about 0.7 fF to each). The new cells keep A two routing rows off those nets, and the wiring that A gains on the layout is mostly to the supplies, so the extracted loss is below the schematic's. The closing of `make size`, now run on the nine-bit counter with the doubled clock drivers, found 3.15 % at ss/85 C with the earlier 0.905 um capacitor and took it to 0.985 um.

### Count

| Bench | SKY130 extracted | SG13G2 schematic |
|---|---|---|
| countclk, 255 pulses, tt / ss/85 C / ff/-40 C | 0 / 0 / 0 errors | 0 / 0 / 0 errors |
| countwrap, 8 presets of 4 pulses, tt / ss/85 C / ff/-40 C | 0 / 0 / 0 errors | 0 / 0 / 0 errors |

The SG13G2 countclk runs were made with `cotally.spice` on the committed schematic, outside sign-off, because a project row on a cell with no layout fails sign-off. At ff/-40 C the SG13G2 count stopped at about 4 us with a time step too small on HOLDB under trtol=1 alone, with gear, with a 1 ns step and with a smaller gmin, and ran clean with reltol=1e-4 added to the deck for that run. The committed deck keeps the default tolerance, which holds on SKY130 at the three corners in a third of the time. The SG13G2 count row, which comes with the SG13G2 layout, will need the tighter one.

One 255-pulse count at tt, with the toggle width given and the bisection left out, each run alone on one core of this machine: 81.7 s on the extracted SKY130 counter (0.32 s a pulse, model setup included) and 102.2 s on the SG13G2 counter schematic (0.40 s a pulse). The pixel adds the front end and the read port, about 290 transistors against 217, which scales these to about 0.43 and 0.53 s a spike before the ramps between spikes are counted, against the 0.25 and 0.5 s that the Budgets of the architecture allow. Nine such runs a kit would take about 18 minutes on two cores against the 17 allotted, so the pixel's count bench must take its long steps between spikes and save only the probed nets.

### Draw cases

Each case of the review's mutation draw was planted once in a copy of the SKY130 counter schematic (`tests/faults/draw_*.patch`, in B3 for the graybit cases and in the clock buffer for counterclk) and run at tt with countwrap and countclk, and the counterclk cases with the clocking bench as well. The clocking column gives level_pct and margin_ps, against 0.008 % and 121 ps without a fault.

| Case | clocking | countwrap | countclk | Outcome |
|---|---|---|---|---|
| graybit_pout_n_on: POUT gate NMOS always on | | errors | | caught |
| graybit_pout_pulldown_on: POUT pull-down always on | | errors | | caught |
| graybit_pout_p_open: POUT gate PMOS open | | 0 errors | errors | caught |
| graybit_condition_n_open: condition gate NMOS open at PIN | | 0 errors | 0 errors | survived |
| counterclk_write_pulldown_on: WRITE pull-down xn6 always on | 29.5 %, 139 ps | 0 errors | 0 errors | caught |
| counterclk_nand_pullup_on: WRITEB pull-up on CLK always on | 0.003 %, 153 ps | 0 errors | 0 errors | survived |
| counterclk_nand_hold_pullup_on: WRITEB pull-up on HD always on | 0.002 %, 141 ps | 0 errors | 0 errors | survived |
| counterclk_nand_hold_pullup_open: WRITEB pull-up on HD with its drain open | 0.006 %, 119 ps | 0 errors | 0 errors | survived |
| counterclk_write_pullup_half_off: WRITE pull-up xp6b always off | 0.001 %, 125 ps | 0 errors | 0 errors | survived |

Before the bit cells were resized in this release, graybit_pout_p_open survived both count benches too. The condition gate's PMOS still carries PIN to COND under the same select, so opening the NMOS leaves the condition working for these states.

With xn6 always on, WRITE settles at 1.27 V in every pulse against its two pull-ups, and the bits still toggle. Only the clock_levels row catches it. The other clock-buffer cases leave every level at its rail. With either WRITEB pull-up always on, WRITEB still falls to 0.36 V and WRITE still reaches VDD. With the pull-up on HD open, WRITEB floats high only from CLK rising to HD rising, 0.12 ns with the sharp edges and 0.19 ns with the slow ones. With xp6b off, WRITE rises at most 10 ps later. The open drain is tied to VDD through 1 Gohm in its patch, so that the node has a DC path and the device still carries no current.

The survivors stay listed in `signoff/pending` (`cotally:draw:...`), and `tests/test_draw.py` runs every case at tt on each CI run. The survivors leave out countclk, because a 255-pulse count costs about 3 minutes on a loaded machine, and the clock-buffer cases run the clocking bench ahead of countwrap. The countclk figures of the survivors were taken once with the same planted copies.
