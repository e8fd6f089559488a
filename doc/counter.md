# Counter memory

The counter memory holds the parity bit Dum and the Gray bits B0 to B7, each a membit (see `doc/counter_cells.md`), with the counter clock that makes HOLD, HOLDB and WRITE from Clk. B0 to B7 are graybits, whose ladder stages form the prefix ladder P1 to P8. P1 is Dum, taken from B0's stage with its input tied high, and each stage passes its input on while the bit below holds 0. B7 is a graybit with APREV tied high and APREVB tied low, so its condition leaves A6 out and 10000000 with Dum set wraps to zero (design review S3 and T5).

| Port | Function |
|---|---|
| CLK | counter clock input, one pulse a count |
| CLR | high: every SRAM cell and, through the closed DRAM gates, every A node cleared |
| Q_DUM, Q_B0 to Q_B7 | SRAM outputs, sampled by the count benches |
| A_DUM, A_B0 | DRAM nodes of Dum and B0, read by the hold bench |
| VDD, VSS | supplies |

## Counter clock for nine bits

HOLD and HOLDB reach the DRAM switches of nine bits and WRITE their write stacks. On the SKY130 layout each of HOLD and HOLDB carries about 32 fF of wiring, 11 fF of it to the CLR line beside it, and WRITE about 21 fF. The devices that start a pulse (the NOR's pull-down on CLK, the HOLD inverter and the WRITE inverter) therefore have a second device of the same size in parallel. The order of the edges does not depend on the load, because WRITE rises only after HOLD has passed through two inverters and HOLD falls only after WRITE has. `make size` checks it on the nine-bit counter schematic with the clocking bench at the three corners and at 85 C and 0.9 VDD, and fails if WRITE lies less than 50 ps inside HOLD at either edge.

## Benches

| Bench | Row | What it does |
|---|---|---|
| togglewidth | (sizing) | narrowest Clk pulse that sets and clears every bit: 16 presets, 8 bisection steps for B0 and again for each bit that the width found so far does not move |
| countclk | counter_count_errors (project) | the same bisection, then 255 pulses at a 100 ns period, twice the toggle width wide, from a clear; Dum and B0 to B7 sampled before every pulse and after the last |
| countwrap | count_wrap_errors | from each of the eight states where the next pulse writes a bit back to 0 (for B7, 10000000 with Dum set), four pulses |
| clocking | write_inside_hold (project) | least time by which WRITE lies inside HOLD at either edge, two pulses with 100 ps edges and two with 1 ns edges |
| hold | dram_droop, dram_droop_crossing | loss of A_DUM and A_B0 over 1 us while their SRAM toggles |

The decks are written by `python -m cotally.decks` and compared with it by `tests/test_measure_count.py`. `cotally.measure.count` compares every sample with `cotally/gray.py` started from the run's own preset. An undecided level counts as an error. A missing or garbled sample line, a run with too few samples or a run whose Clk held the wrong number of pulses makes it fail.

Presets are made by holding each Q net through a switch until 1 ns, so that one netlist takes every preset by `alter`. With one counter instance for each preset the SKY130 model setup alone took a minute a run.

Two ngspice traps shaped the decks:

- ngspice-45 stepped over whole source pulses at a 5 ns maximum step (57 of 255 lost, a plain RC load showed the same), so the count run holds its step to 2.5 ns and counts the pulses that it ran from the area under CLK.
- The SG13G2 counter collapsed its time step on HOLDB with the default truncation tolerance, so every counter deck sets trtol=1.

## Results

RESULTS
