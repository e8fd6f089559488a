# Comparator study

The comparator sets both the nonlinearity row (at most 3 % from 100 ns to 10 us) and most of the supply current row (at most 5 uA at 1 MHz). A constant dead time t_dead bends the frequency against the photocurrent by about t_dead / (2 T_min) in the weighted fit, so the 100 ns end of the range asks for a dead time of a few nanoseconds, of which the Clk pulse itself takes about 1 ns (2.75 toggle widths at ss/85 C). We compared candidates on the whole reset loop, because the comparator's delay on the ramp cannot be seen apart from the one-shot, the reset and the sense node.

## Bench

Every candidate runs through `benches/linearity_frontend.sp` on the frontend cell with the photodiode and the bias reference, at tt, ss/85 C and ff/-40 C. The photocurrents give periods of 100 ns to 10 us at tt, seven points spaced by a factor of 10^(1/3). The bench prints the dead time at 100 ns (PD crossing VREF to the end of the Clk pulse) and the mean supply current at the 1 us point, and `cotally.measure.linearity` fits the periods. The nonlinearity is the weighted figure; the unweighted figure and the deviation as a share of full scale are given beside it.

## Candidates from `make size`

All three share the pair, mirror, VREF, chain and reset switch of the equation step, and run at the same bias current, the supply target less the share kept for the counter and read port (3.4 uA), on the parasitic-aware netlists (junctions and the wiring allowance). Figures from the `[[study]]` rows of sizing/sky130.toml (the SKY130 record of this release) and sizing/sg13g2.toml (the SG13G2 record of this release, commit a6f1837). The first round ran the same bench on the bare schematic, where the figures were about half these; they are not kept here.

| Candidate | Added to the two-stage comparator |
|---|---|
| two_stage | nothing: NMOS pair, PMOS mirror, PMOS common-source second stage tripping at the mirror's level |
| positive_feedback | a pull-down on X switched by CMP, limited to the second stage's current by a device on VBN |
| tail_boost | replicas of the input devices, about a sixth of their width, whose VREF-side current is mirrored back into the tail with a gain of three |

SKY130, VREF 0.93 V, bias 3.4 uA, pair 2/2 um, mirror 1/1 um:

| Candidate | Corner | Supply (uA) | Dead time at 98 ns (ns) | Nonlinearity (%) | Unweighted (%) | Share of full scale (%) |
|---|---|---|---|---|---|---|
| two_stage | tt | 3.72 | 9.16 | 4.52 | 36.0 | 4.74 |
| two_stage | ss/85 C | 3.77 | 10.27 | 5.07 | 38.8 | 5.34 |
| two_stage | ff/-40 C | 3.63 | 8.13 | 4.00 | 33.1 | 4.17 |
| positive_feedback | tt | 3.73 | 9.40 | 4.61 | 36.5 | 4.84 |
| positive_feedback | ss/85 C | 3.77 | 10.54 | 5.19 | 39.4 | 5.47 |
| positive_feedback | ff/-40 C | 3.64 | 8.35 | 4.03 | 33.3 | 4.20 |
| tail_boost | tt | 3.95 | 8.74 | 4.42 | 35.5 | 4.63 |
| tail_boost | ss/85 C | 4.14 | 9.05 | 4.66 | 36.8 | 4.88 |
| tail_boost | ff/-40 C | 3.82 | 8.08 | 4.06 | 33.4 | 4.24 |

SG13G2, VREF 0.59 V, bias 3.4 uA, pair 2.5/0.625 um, mirror 1/0.5 um:

| Candidate | Corner | Supply (uA) | Dead time at 98 ns (ns) | Nonlinearity (%) | Unweighted (%) | Share of full scale (%) |
|---|---|---|---|---|---|---|
| two_stage | tt | 3.96 | 6.86 | 3.37 | 29.3 | 3.48 |
| two_stage | ss/85 C | 3.83 | 8.43 | 4.05 | 33.5 | 4.22 |
| two_stage | ff/-40 C | 4.09 | 5.49 | 2.78 | 25.4 | 2.86 |
| positive_feedback | tt | 3.95 | 6.94 | 3.42 | 29.7 | 3.54 |
| positive_feedback | ss/85 C | 3.83 | 8.54 | 4.12 | 33.9 | 4.30 |
| positive_feedback | ff/-40 C | 4.09 | 5.55 | 2.81 | 25.6 | 2.90 |
| tail_boost | tt | 4.08 | 6.97 | 3.45 | 29.9 | 3.57 |
| tail_boost | ss/85 C | 3.97 | 8.46 | 4.10 | 33.8 | 4.27 |
| tail_boost | ff/-40 C | 4.19 | 5.68 | 2.88 | 26.1 | 2.97 |

The positive feedback acts only once CMP has started to rise, which is after the slow part of the delay, and the extra device loads X, so it is slower on both kits. The tail boost takes 0.1 to 0.4 uA more; on SKY130 it gains 0.41 points at ss/85 C (4.66 % against 5.07 %), on SG13G2 it loses 0.06 points there. No candidate meets 3 % at ss/85 C on these netlists, which the gate to layout asks, so none is chosen by it; the plain two-stage comparator stays on both kits, and the structures whose X rests near the trip level are the second round's (issue 16).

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

## Outcome of the first round

This section is kept as the first round left it, on the bare schematic and the records of that release; the present SG13G2 figures are at the end of this file, and SKY130's in doc/pixel.md. The closing sizes the bias current. On SKY130 no VREF keeps the headroom at the supply limit's current, so the search stays within the supply target and the nonlinearity target is missed. On SG13G2 it moves past the supply target to 3.58 uA, which leaves the supply target missed and the nonlinearity target still missed. Figures from `make size` of that release (`[frontend]` in sizing/KIT.toml then). The sign-off runs on the same netlists gave 2.56 % and 5.60 mV on SKY130 and 2.79 % and 6.90 mV on SG13G2, the trip sigma from their own seeds.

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

## Second round, where the SG13G2 dead time goes

These probes were run on 2026-12-22 on the bare front end of the committed record of 9c49169 (pair 1.5/1.5, mirror 1/0.5, chain 1.1 um, VREF 0.65 V, 3.37 uA), each with `signoff sim signoff/pixel_sg13g2.toml linearity` on a copy of the cells with the change given, at ss/85 C unless three corners are given. None is in the committed netlists except as the last paragraph says. Sizes are W/L in um; "ng" is the finger count written on the SG13G2 line.

On the 98 ns ramp at ss/85 C (a scratch transient with the bench's current and a 0.1 ns step), PD crosses VREF at 171.0 ns, X crosses 0.6 V 3.79 ns later, CMP crosses VDD/2 0.29 ns after that, Clk rises 0.45 ns later and falls after 1.92 ns: 6.45 ns from the crossing to the end of the pulse. X is still at 0.95 V when PD crosses VREF, although its static level at balance (the mirror's diode node) is 0.69 V, and statically the second stage turns at X = 0.72 V; so the first stage integrates about 0.25 V after the crossing and the second stage needs about 0.15 V more of X's fall to lift CMP.

The crossing-to-pulse-end time is not the whole story. Over the seven points it runs 6.44, 7.33, 8.22, 8.96, 9.0, 6.63 and 2.15 ns, because the comparator's delay grows on slower ramps until it turns into a static offset, and a comparator that trips before the crossing only moves its delay into a static offset, which the fit takes as gain. The nonlinearity follows the constant part of the dead time at about 0.61 points a nanosecond (a constant 6.44 ns gives 3.94 %, 4.3 ns 2.63 %, by the same weighted fit). With the comparator replaced by a behavioural switch at VREF (2 mV wide, 1 kOhm into 1 fF), the rest of the loop (one-shot, Clk width, reset) reads 1.18 % at ss/85 C, with 2.3 ns from the crossing to the end of the pulse; so the comparator takes about 2.4 of the 3.6 points.

| Probe | Change from the record | Bias (uA) | Nonlinearity at ss/85 C (%) | Front-end supply at 1 MHz (uA) |
|---|---|---|---|---|
| record | | 3.37 | 3.60 | 3.80 |
| second stage | output pfet 0.6/0.13 | 3.37 | 3.65 | 3.81 |
| second stage | CMOS inverter on X (0.15/0.13 and 0.15/0.13) | 3.37 | 3.48 | 3.80 |
| resistive X | 300 kOhm from X to the diode node | 3.37 | 3.83 | 3.88 |
| resistive X | 1.2 MOhm | 3.37 | 3.29 | 3.83 |
| clamp to VSS | pfet follower from X with its gate on a two-diode replica | 1.7 | 3.67 | 3.91 |
| clamp to VSS | the same | 2.5 | 3.35 | 5.37 |
| clamp to the diode node | pfet 0.3/0.5 from X to D, gate on a replica of the mirror and the clamp fed 0.3/1 from VBN | 3.37 | 3.29 | 4.02 |
| pair shape | 3/0.75 | 3.37 | 3.27 (mirror 0.5/0.5) | 3.85 |
| pair shape | 2/1, mirror 0.5/0.5 | 3.37 | 3.20 | 3.80 |
| pair shape | 4/1, mirror 0.5/0.5 | 3.37 | 3.61 | 3.86 |
| pair fingers | 3/0.75 ng 2, mirror 0.5/0.5 | 3.37 | 3.06 | 3.84 |
| the same | | 3.8 | 2.96 | 4.24 |
| the same with the clamp to the diode node | | 3.37 | 2.97 | 4.10 |
| pair fingers | 3/0.75 ng 4, mirror 0.5/0.5 | 3.37 | 3.03 | 3.83 |
| every comparator device with the fingers of its cell generator | tail and enable ng 5 (and the bias reference ng 5), pair ng 4, mirror ng 2 | 3.37 | 2.79, 3.36, 2.30 | 3.72 |
| the same, pair 3/0.75 | mirror 1/0.5 ng 2 | 3.37 | 2.61, 3.09, 2.17 | 3.83 |
| the same, pair 3/0.75 | mirror 0.5/0.5 ng 2 | 3.37 | 2.50, 2.97, 2.09 | 3.75 |
| the same, VREF 0.58 V | | 3.37 | 2.47, 2.94, 2.05 | 3.71 |

Over 40 mismatch samples (`signoff sim signoff/pixel_sg13g2.toml trip`), the trip sigma at ss/85 C was 6.78 mV on the record, 5.64 mV with the pair at 3/0.75 ng 2 and the mirror at 0.5/0.5, 5.61 mV at ng 4, 4.96 mV at 4/1 ng 4, and 4.4 to 4.9 mV at the three corners with every device at its generator's fingers (two runs, the record's pair and the 3/0.75 pair with the 0.5/0.5 mirror).

What these show. No clamp, second stage or X load tried here beat a plain change of the pair's shape within the supply row: a clamp that sinks the mirror's output doubles the first stage's draw, one that returns it to the diode node costs only its replica but gains 0.1 to 0.3 points, and any structure that trips before balance turns delay into a static offset that changes with the ramp. The pair at four times its W/L keeps its area and mismatch and moves towards weak inversion, and fingers halve the drain junction that it puts on X. The largest single step was to write the fingers that the layout will draw: the SG13G2 lines carried no ng, so the kit's model gave every device the junction of one finger of its whole width, while SKY130's lines carry nf and their junctions.

Two changes went into the sizing from this. SG13G2 device lines now carry ng, the finger count of the cell generator held to fingers that the kit can draw (`Kit.fingers`, `hdl21gen.sg13g2_fingers`), so the kit's model derives the junctions of the fingered device; and the equation step offers SG13G2 each pair area at four times its W/L beside the square, and a 0.5/0.5 mirror (`PAIR_SHAPES_UM`, `MIRROR_SHAPES_UM` in cotally/frontend.py). SKY130's equation step would take the 3/0.75 pair from the same list (and VREF 0.87 V in place of 0.93 V, `cotally check --kit sky130` on the longer list, 2026-12-22), but its comparator layout is drawn around the square pair, so SKY130 keeps its first list until that comparator is redrawn (issue 16); on its first list `cotally check --kit sky130` still reproduces its record.

The first `make size` of these changes (sides 1, 1.5, 2 and 3 um, 42 minutes) took the 3/0.75 pair with the 1/0.5 mirror (with that pair the 0.5/0.5 and 0.42/1 mirrors leave the pair's input device 63 and 159 mV short of its headroom at the slow crossing condition, and the 2/0.5 pair with the 1/0.5 mirror misses the 6 mV target of the trip-sigma equation at 6.11 mV; a scratch run of `frontend.headroom` and `equations.trip_sigma` on the record's roles), VREF 0.60 V and 3.41 uA, and its bare front end read 2.58, 3.06 and 2.16 % (trip sigma 4.16, 4.25 and 4.04 mV). On those cells, with only the pair changed, at ss/85 C:

| Pair | Mirror | Nonlinearity at ss/85 C (%) | Trip sigma (mV) | Pair's trip-sigma equation at tt (mV) |
|---|---|---|---|---|
| 3/0.75 ng 4 (as sized) | 1/0.5 ng 2 | 3.06 | 4.25 | 4.47 |
| 2/0.5 ng 4 | 1/0.5 ng 2 | 2.83 | 5.63 to 5.79 at the three corners | 6.11 |
| 2.4/0.6 ng 4 | 1/0.5 ng 2 | 2.92 | | 5.27 |
| 2.5/0.625 ng 4 | 1/0.5 ng 2 | 2.48, 2.94, 2.07 | 4.67 to 4.85 at the three corners | 5.11 |
| 4.5/0.5 ng 4 | 1/0.5 ng 2 | 3.09 | | |
| 6/0.375 ng 4 | 1/0.5 ng 2 | 3.22 | | |
| 4/1 ng 4 | 1/0.5 ng 2 | 3.30 | | |
| 3/0.75 ng 4 | 0.42/1 ng 1 | 3.05 | | |
| 3/0.75 ng 8 | 1/0.5 ng 4 | 3.09 | | |

So the SG13G2 sides now take quarter-micron steps up to 1.5 um (1, 1.25, 1.5, 2, 2.5 and 3 um), which adds 1.25/1.25 and 2.5/0.625; the equation step, run alone on the record's roles, takes 2.5/0.625 from that list (5.88 ns of equation delay against 6.10 ns for 3/0.75), and the second `make size` (41 minutes, after `cotally wiring --kit sg13g2`) did the same. Its record: pair 2.5/0.625, mirror 1/0.5, VREF 0.61 V, bias 3.42 uA (the supply target's bound, marked missed), chain 1.05 um, reset switch 0.36 um. On its parasitic-aware front end the nonlinearity is 3.51, 4.22 and 2.89 % (against 4.23, 5.13 and 3.46 % before), so the closing's 2 % and the row's 3 % are still missed there. The bare front end in `signoff run signoff/pixel_sg13g2.toml` reads 2.45, 2.90 and 2.05 %, with trip sigma 4.77, 4.85 and 4.67 mV over 40 samples, and so meets the schematic item of the row at every corner, by 0.1 points at ss/85 C.
