# Comparator study

The comparator sets both the nonlinearity row (at most 3 % from 100 ns to 10 us) and most of the supply current row (at most 5 uA at 1 MHz). A constant dead time t_dead bends the frequency against the photocurrent by about t_dead / (2 T_min) in the weighted fit, so the 100 ns end of the range asks for a dead time of a few nanoseconds, of which the Clk pulse itself takes about 1 ns (2.75 toggle widths at ss/85 C). We compared candidates on the whole reset loop, because the comparator's delay on the ramp cannot be seen apart from the one-shot, the reset and the sense node.

## Bench

Every candidate runs through `benches/linearity_frontend.sp` on the frontend cell with the photodiode and the bias reference, at tt, ss/85 C and ff/-40 C. The photocurrents give periods of 100 ns to 10 us at tt, seven points spaced by a factor of 10^(1/3). The bench prints the dead time at 100 ns (PD crossing VREF to the end of the Clk pulse) and the mean supply current at the 1 us point, and `cotally.measure.linearity` fits the periods. The nonlinearity is the weighted figure; the unweighted figure and the deviation as a share of full scale are given beside it.

## Candidates from `make size`

All three share the pair, mirror, VREF, chain and reset switch of the equation step, and run at the same bias current, the supply target less the share kept for the counter and read port (3.4 uA). Figures from `make size` of this release (`[[study]]` in sizing/KIT.toml).

| Candidate | Added to the two-stage comparator |
|---|---|
| two_stage | nothing: NMOS pair, PMOS mirror, PMOS common-source second stage tripping at the mirror's level |
| positive_feedback | a pull-down on X switched by CMP, limited to the second stage's current by a device on VBN |
| tail_boost | replicas of the input devices, about a sixth of their width, whose VREF-side current is mirrored back into the tail with a gain of three |

SKY130, VREF 0.92 V, pair 2/2 um, mirror 1/1 um:

| Candidate | Corner | Supply (uA) | Dead time at 100 ns (ns) | Nonlinearity (%) | Unweighted (%) | Share of full scale (%) |
|---|---|---|---|---|---|---|
| two_stage | tt | 3.57 | 4.79 | 2.41 | 21.8 | 2.47 |
| two_stage | ss/85 C | 3.58 | 5.42 | 2.43 | 22.1 | 2.49 |
| two_stage | ff/-40 C | 3.55 | 4.17 | 2.43 | 21.9 | 2.49 |
| positive_feedback | tt | 3.58 | 5.04 | 2.51 | 22.5 | 2.57 |
| positive_feedback | ss/85 C | 3.58 | 5.69 | 2.53 | 22.8 | 2.59 |
| positive_feedback | ff/-40 C | 3.56 | 4.39 | 2.53 | 22.6 | 2.59 |
| tail_boost | tt | 3.78 | 4.57 | 2.34 | 21.3 | 2.39 |
| tail_boost | ss/85 C | 3.91 | 4.67 | 2.19 | 20.3 | 2.24 |
| tail_boost | ff/-40 C | 3.75 | 4.18 | 2.46 | 22.1 | 2.52 |

SG13G2, VREF 0.63 V, pair 1.5/1.5 um, mirror 1/0.5 um:

| Candidate | Corner | Supply (uA) | Dead time at 100 ns (ns) | Nonlinearity (%) | Unweighted (%) | Share of full scale (%) |
|---|---|---|---|---|---|---|
| two_stage | tt | 3.95 | 4.33 | 2.37 | 21.1 | 2.43 |
| two_stage | ss/85 C | 3.83 | 5.35 | 2.68 | 21.9 | 2.76 |
| two_stage | ff/-40 C | 4.07 | 3.43 | 2.08 | 19.3 | 2.13 |
| positive_feedback | tt | 3.95 | 4.51 | 2.48 | 21.7 | 2.54 |
| positive_feedback | ss/85 C | 3.83 | 5.58 | 2.79 | 22.5 | 2.87 |
| positive_feedback | ff/-40 C | 4.07 | 3.55 | 2.16 | 19.8 | 2.21 |
| tail_boost | tt | 4.13 | 4.43 | 2.40 | 21.2 | 2.46 |
| tail_boost | ss/85 C | 4.01 | 5.36 | 2.68 | 21.8 | 2.75 |
| tail_boost | ff/-40 C | 4.26 | 3.63 | 2.14 | 19.6 | 2.18 |

The positive feedback acts only once CMP has started to rise, which is after the slow part of the delay, and the extra device loads X, so it is slower on both kits. The tail boost takes 0.2 to 0.35 uA more and gains nothing at the worst corner (2.46 % against 2.43 % on SKY130, equal on SG13G2). We chose the plain two-stage comparator on both kits.

## Earlier attempts

Before the study bench existed the same loop was built in scratch decks (not committed) at the three corners. They set the direction of the candidates above, and they are kept here with their sizes because each one failed for a reason worth knowing. Sizes are W/L in um, SKY130 unless marked.

| Attempt | Sizes | Result |
|---|---|---|
| two-stage, large second stage | tail 1/1 at 1 uA, pair 2/1, mirror 1/2, second stage 1/2 and 0.5/1, VREF 1.0 V | 21 to 23 ns dead time, 8.3 to 9.4 %: the second stage's gate loads X with about 17 fF |
| two-stage, minimum second stage | tail 1/1 at 1 uA, pair 4/1, mirror 0.42/1, second stage 0.42/0.15 and 0.42/1 | 6.7 to 8.5 ns, 3.7 to 3.8 %, 1.2 uA |
| the same with feedback from CMP to X | feedback 0.42/0.15 on a 0.5/1 current limit | 7.0 to 8.8 ns, 3.8 to 4.0 %: no gain, as in the study |
| diode and cross-coupled PMOS loads, mirrored output | loads 0.42/0.5 and 0.42/0.5 to 0.7, output 0.84 to 3.36/0.5 | 6 to 20 ns, or the output tripped before balance: the diode node carries the output mirror's large gate |
| NMOS source follower between X and the second stage | follower 0.42/0.15 on 0.42 or 1/1 | never fired: the body effect put the follower's VGS at 0.84 V, so the second stage stayed on |
| tail boost with full-width replicas | replicas 1/1, boost gain about 3.5 | 0.5 to 1.9 ns, yet 3.0 to 7.6 %: the boosted tail moves the second stage's trip point, so the trip point depends on the ramp |
| tail boost with narrow replicas | tail 1.5 uA, replicas 0.42/2, boost gain about 0.5 | 2.7 to 4.0 ns, 2.3 to 3.0 %, 1.9 to 2.2 uA |
| two-stage at 3 uA | pair 2/2, mirror 0.42/1.5 | 3.9 to 4.8 ns, 2.4 %, 3.1 uA; the mirror's equation trip sigma is near 10 mV with 0.42/0.5 |
| SG13G2 two-stage at 2 uA | pair 2/1, mirror 0.3/1, VREF 0.75 V | 2.7 to 3.0 ns, 2.1 to 2.5 %, but the pair falls out of saturation at 85 C, 0.9 VDD |

## Outcome

The closing sizes the bias current. On SKY130 no VREF keeps the headroom at the supply limit's current, so the search stays within the supply target and the nonlinearity target is missed. On SG13G2 it moves past the supply target to 3.58 uA, which leaves the supply target missed and the nonlinearity target still missed. Figures from `make size` of this release (`[frontend]` in sizing/KIT.toml). The sign-off runs on the same netlists gave 2.56 % and 5.60 mV on SKY130 and 2.79 % and 6.90 mV on SG13G2, the trip sigma from their own seeds.

| Kit | VREF (V) | Bias (uA) | Front-end supply at 1 MHz (uA) | Nonlinearity, worst (%) | Trip sigma, worst (mV) |
|---|---|---|---|---|---|
| SKY130 | 0.92 | 3.22 | 3.41 (ss/85 C) | 2.56 (ss/85 C) | 5.95 (ff/-40 C) |
| SG13G2 | 0.65 | 3.58 | 4.32 (ff/-40 C) | 2.79 (ss/85 C) | 6.90 (ss/85 C) |

Both kits meet the 3 % row at every corner, and the front end leaves room under the 5 uA row for the counter and read port (the bitslice draws about 0.1 uA at 1 MHz). Neither meets the closing's 2 % target. SKY130 keeps 0.44 % of margin to the row and SG13G2 0.21 %, which is likely too little for extraction. The reason is the same on both kits. The first stage's output X rests at VDD and must fall by the second stage's gate-source voltage (about 0.75 V on SKY130, whose PMOS threshold is near 0.8 V, and about 0.5 V on SG13G2) with only the pair's differential current, which starts from zero at the balance point. Every attempt that shortened that fall either loaded X, moved the trip point with the ramp, or broke the headroom rule at 85 C and 0.9 VDD. At the supply target the delay is 3 to 4 ns, and the Clk pulse adds about 1 ns.

What is left to try, in order of promise:

- A narrower mirror on SG13G2 cuts the dead time to about 3.7 ns at ss/85 C (2.5 %), but needs another 0.14 V of headroom at 85 C, 0.9 VDD, for example from a lower-threshold pair or a cascode-free tail.
- The tail boost at SKY130's slow corner gives 2.17 %; its fast corner needs the boost gain to track the corner.
- A shorter toggle width in the counter clock would let the Clk pulse shrink with it.

## Second round, first probes on the SG13G2 front end

The true-range linearity bench of the parasitic-aware sizing (periods aimed from 98 ns to 10.2 us) showed that the SG13G2 front end misses 3 % at ss/85 C on its bare schematic, the netlist that its sign-off row judges until the layout exists. These probes were run to find what moves that figure. Each is `signoff sim signoff/pixel_sg13g2.toml linearity` (bare front end, photodiode and bias reference, no wiring) on a copy of the cells with the change given, on 2026-12-21; none of them is in the committed netlists except where the last column says so. Sizes are W/L in um; nonlinearity in %, at tt, ss/85 C and ff/-40 C, or at ss/85 C alone where one figure is given.

| Probe | Change | Bias (uA) | Nonlinearity (%) | Clk on CLK_INT at ss/85 C (ns) |
|---|---|---|---|---|
| record of dd664c0 | chain 1.295, reset switch 0.24, second-stage load 0.3/0.45 | 3.43 | 3.16, 3.81, 2.59 | 2.51 |
| the same | | 3.90 | 3.05, 3.69, 2.50 | 2.51 |
| the same | | 4.25 | 2.98, 3.61, 2.44 | 2.51 |
| second-stage load back to 0.15/0.225 | | 3.43 | 3.16, 3.83, 2.57 | 2.51 |
| chain 0.83 (the length before the allowance) | | 3.43 | 2.38, 2.85, 1.99 | 1.34 |
| counter clock drivers at 0.84/1.68 um, closed (first `make size` of this change) | chain 1.05, reset switch 0.375 | 3.39 | 2.93, 3.52, 2.41 | 1.84 |
| the same, pair 3/0.75 in place of 1.5/1.5 | | 3.39 | 3.32 | 1.84 |
| the same, mirror 0.5/0.5 in place of 1/0.5 | | 3.39 | 3.26 | 1.84 |
| the same, pair 3/0.75 and mirror 0.5/0.5 | | 3.39 | 3.19 | 1.84 |
| the same | | 4.0 | 3.04 | 1.84 |
| pair 3/0.75, mirror 0.3/0.5 | | 3.39 | 3.16 | 1.84 |
| pair 6/0.375, mirror 0.5/0.5 | | 3.39 | 3.58 | 1.84 |
| pair 6/0.375, mirror 0.3/0.3 | | 3.39 | 3.50 | 1.84 |
| second stage tripping nearer VDD: output pfet 0.6/0.13, load 0.3/1.8 | | 3.39 | 3.59 | 1.84 |
| SRAM pull-up 0.42 um as well, closed once (chain 0.945, reset switch 0.45, VREF 0.63 in place of the closing's 0.65) | | 3.4 | ss 3.39, ff 2.33 | 1.59 |
| the committed record: both changes closed twice, the second time on the allowance of the new sizes | chain 1.1, reset switch 0.36, VREF 0.65 | 3.37 | 2.99, 3.60, 2.46 (`signoff run signoff/pixel_sg13g2.toml`) | 1.97 |

Two structures with X held near the trip level were tried by hand: the clamp on the cells of dd664c0 with the chain at 1.05 um and the reset switch at 0.375 um, and the follower on the first closed sizes with the SRAM pull-up (chain 0.945 um, reset switch 0.45 um, VREF 0.63 V):

| Structure | Sizes | Bias (uA) | Nonlinearity (%) | What was seen |
|---|---|---|---|---|
| replica clamp: two pfet diodes in series from VDD, fed from VBN, set a level two VSG under VDD, and a pfet follower from X to VSS with its gate there sinks the mirror's output at rest | mirror output 0.5/0.5 (half the diode), output pfet 0.3/0.13, replica 0.15/0.13 and 0.45/0.13 on a 0.3/0.9 sink, follower 0.15/0.13 | 2.2 | 3.23, 3.72, 2.96 | X rests at 0.87 V at tt, 0.04 to 0.11 V over the replica's level, and the second stage trips 36 mV before PD reaches VREF, in the tail of the pair's transfer, where its current still changes slowly |
| the same | | 2.8 | 3.04, 3.52, 2.75 | no better than the plain stage at 3.4 uA, at a higher supply (the clamp sinks half the tail at rest) |
| nfet follower with its gate at VDD between the mirror's output and X, so that X rests one VGS under VDD, with a 0.15/3.75 bleed on VBN and a 0.15/0.5 output pfet | follower 1/0.13 | 3.39 | 7.37, 9.10, 5.87 | fitted dead time 12.5 to 16.3 ns: the follower's body effect puts X's rest level near the trip level at some corners, and the second stage trips early and recovers late |

What these probes show: at ss/85 C about 0.8 points of the nonlinearity go with each nanosecond of Clk width (3.81 against 2.85 % for 2.51 against 1.34 ns), against 0.1 to 0.4 points for any of the sizes of the present comparator tried within the supply row; so on SG13G2 the counter's toggle width, which sets the Clk width, matters as much as the comparator. Neither hand-made clamp beat the plain stage, because both moved the trip away from the pair's balance point. The second round proper (issue 16) still has to compare the three structures on the parasitic-aware netlist of both kits.
