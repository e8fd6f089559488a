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

The top cell also labels CLK_INT (Clk after the Select gate), Q_DUM, Q_B0 to Q_B7, A_B0 and QA_B0 to QA_B7, so that the benches probe them as v(xdut.NET) on the schematic and on the extracted layout alike.

## Read port

The read port is eight tri-state inverters with their enable devices next to the bus, and a NAND and an inverter that make Select from RS and CS. Each bit's inverter takes QA, the buffered copy of its SRAM node Q that also feeds the bit's DRAM switch (counter ports QA_B0 to QA_B7), so the bus carries the inverted Gray code. The read port's gates and their route across the pixel, 1.4 to 7.1 fF a bit in the `[wiring]` table, load that buffer and not the SRAM node, which a write must raise through the SRAM's weak pull-up. A bench that reads D must invert it before the comparison with the model.

The drivers are sized for one column of the 4x4 tile: four drivers of 1.5 fF each, four pixel pitches of met2 at 0.2 fF/um and 5 fF for the reader at the tile edge, 32.2 fF in all. A stack of two devices must swing that load by VDD/2 within 10 ns, a fifth of the 50 ns access row, with the weakest device current of the sizing record's six conditions. Minimum devices do it in 0.55 ns (nfet) and 1.2 ns (pfet) on SKY130, so both are recorded as a bound (`[readport]` of the sizing record).

## Benches

| Bench | Row | Cell | What it does |
|---|---|---|---|
| count (pixelcount) | count_errors | pixel | 255 spikes from CLR with Select low, at the photocurrent that the fit gives for the `period` parameter (100 ns, 1 us and 10 us); the nine Q nets sampled a quarter period after each fall of CLK_INT and compared with the model |
| clkwidth | clk_width_ratio, clk_width_ratio_bits, clk_width_ratio_counter | pixel and counter | a source drives the pixel's CLK, the one-shot's output, through a 1 ohm switch, so that each trial pulse reaches the counter through the Select gate and the pixel's wiring; the narrowest pulse that sets B0 from the clear, and the narrowest that moves every bit from the presets of the toggle bench, each bisected on the pixel and read at VDD/2 on CLK_INT, with the column load on each D line and RS and CS low; the switch then opens, and the second spike on CLK_INT at periods aimed at 98 ns and 10.2 us gives the Clk width; the narrower Clk width over B0's width is the row's ratio, over every bit's width ratio_bits, and over the toggle width of a separate counter instance with no read port (the togglewidth bisection) ratio_counter |
| linearity | nonlinearity | pixel | the period at seven photocurrents aimed at log-spaced periods from 98 ns to 10.2 us; dead time and Clk width at 98 ns |
| power | supply_current | pixel | mean VDD current of the pixel alone over ten spikes at a period aimed at 1 us; the column's bias reference that sets VBN (3.72 uA) is shared by the column and not counted |
| trip | trip_sigma | comparator | 40 mismatch samples, PD swept slowly through VREF |

Every loop bench finds its photocurrents on the netlist under test. It first runs a few spikes at two trial currents derived from qramp, the ramp charge of the sizing record, and takes the period from the second to the third spike of each. A fit of T = Q / Iph + t_dead through the two periods then gives the currents for the periods that the bench needs. One proportional step from a single trial would stop short at one end, because the dead time does not scale with the current. The trials take the step and the options of their bench.

| Bench | Trial currents | Periods aimed at | Period printed |
|---|---|---|---|
| linearity, linearity_frontend | qramp / 100 ns, qramp / 1 us | seven, log-spaced from 98 ns to 10.2 us | each point in linearity.txt, period_min_ns, period_max_ns |
| clkwidth | qramp / 100 ns, qramp / 1 us | 98 ns, 10.2 us | spike_ns_100n, spike_ns_10u |
| power | qramp / 100 ns, qramp / 1 us | 1 us | spike_ns |
| count | qramp over a tenth of the period and over the period, at least 100 ns and 1 us | the `period` parameter | period_ns |

Past 1 us the linearity benches aim with T = Q / (Iph + I_extra) + t_dead, where Q and I_extra come from their last two points and t_dead from the trials, because the charge per ramp falls at low currents. On the SG13G2 front end the trials' fit gave 9,901 ns for the 10.2 us aim at tt, and T = Q / Iph + t_dead through the last two points gave 9,706 ns at ss/85 C. The count bench scales its trials with the period instead, so that its fit interpolates. The first linearity point gives the dead time and the Clk width, and the middle one (999.8 ns) the supply figure. Each bench prints its trial periods (trial_ns_100n and trial_ns_1u, in count trial_short_ns and trial_long_ns), and linearity also the fit from its trials (fit_charge_fc, fit_dead_ns). `cotally.measure.linearity` fails when the shortest period that it read is over 100 ns or the longest under 10 us.

The loop makes its own pulses, which have no breakpoint, so every pixel bench runs with gear integration, trtol 1 and the kit's loop reltol (`looptol` in cells/KIT/operating.spice, 1e-4 on SKY130 and 1e-5 on SG13G2), and linearity at 1e-5 on both. The count and power benches hold the step to 2.5 ns, linearity to a four-hundredth of the period and at most 2.5 ns, and clkwidth, which measures three spikes only, to a fortieth of the nominal period (2.5 and 250 ns). Looser settings misbehave on the pixel. At reltol 1e-3 the one-shot fired twice within 8 ns at 100 ns on the schematic, and trapezoidal integration miscounted at 10 us. On the extracted pixel, steps of 25 ns at 1 us and 10 us and of 250 ns at 10 us flipped several SRAM cells at once, at one spike somewhere in the run (the 57th to the 170th), in runs that a 2.5 ns step took through with every code right. The spike at which it happened moved with the layout and the corner, so we take it for an error of the integration and not of the circuit.

The count bench runs three spikes at the fitted current to find the period, which it prints as period_ns, and then runs to half a period past the 255th spike. It writes the number of CLK_INT falls that it found, and `cotally.measure.count` fails a run that found fewer than 255.

## Results after the parasitic-aware sizing

The record of `cotally size --kit sky130` (commit 6b58a2b) was closed on netlists with device junctions and the wiring allowance read from the layout of 98fe2c0 (`[wiring]`), where the read port first took the buffered copies QA_B0 to QA_B7, and the toggle width of the closing was taken on a counter that carries the read port, its column load and the pixel's wiring allowance on its Q and QA nets. The pixel was drawn again from that record. The extracted figures come from `signoff run signoff/pixel_sky130.toml` on 728f8f7 (SIGNOFF OPEN, every failure on the pending list). `cotally compare` holds the first four rows (15 % and 20 ps, 0.3 ns or 0.3 points).

| Figure | tt | ss/85 C | ff/-40 C | Limit |
|---|---|---|---|---|
| toggle width of the counter, parasitic-aware with the read port / extracted counter alone (ps) | 567 / 600 | 818 / 863 | 414 / 445 | |
| Clk on CLK_INT at 98 ns, parasitic-aware / extracted (ps) | 1827 / 1899 | 2265 / 2348 | 1455 / 1516 | |
| dead time at 98 ns, parasitic-aware / extracted (ns) | 8.99 / 9.42 | 10.10 / 10.58 | 7.97 / 8.35 | |
| nonlinearity, parasitic-aware / extracted (%) | 4.62 / 4.87 | 5.22 / 5.50 | 4.04 / 4.21 | at most 3, missed |
| shortest and longest period, extracted (ns) | 97.7, 10240 | 97.5, 10242 | 98.0, 10238 | 100 and 10,000 |
| toggle width of B0 in the extracted pixel, on CLK_INT (ps) | 735 | 992 | 566 | |
| toggle width of every bit in the extracted pixel, on CLK_INT (ps) | 735 | 996 | 566 | |
| clk_width_ratio (B0 in the pixel), extracted | 2.57 | 2.36 | 2.68 | at least 2 |
| clk_width_ratio_bits (every bit in the pixel), extracted | 2.57 | 2.35 | 2.68 | at least 2 |
| clk_width_ratio_counter (counter alone), extracted | 3.15 | 2.71 | 3.40 | at least 2 |
| supply_current, extracted (uA), pixel alone, the column's bias reference not counted | 4.50 | 4.55 | 4.40 | at most 5 |
| trip_sigma, 40 samples, extracted (mV) | 5.60 to 5.92 over the corners | | | at most 10 |

The parasitic-aware schematic reads 4 to 8 % under the extracted pixel in every width and time. The closing aims the Clk width at 2.75 toggle widths there (2.77 at ss/85 C). In the pixel the toggle width is read on CLK_INT, after the Select gate, and is 15 to 27 % wider than the source pulse that moves the counter alone, so the row's ratio is 2.36 at ss/85 C. The nonlinearity is missed at every corner. The bias search ran to the supply row's bound (3.72 uA), which takes the supply current to about 4.5 uA. The DRAM capacitor is 0.84 um, the least side that the membit frame can draw; the equation asked for 0.735 um.

## Results on the extracted SKY130 pixel before the parasitic-aware sizing

These figures come from `signoff run signoff/pixel_sky130.toml --only spec` on the final layout of this work (the pair as AABBBBAA, the chain at 0.81 um, biasref laid out), read from its spec/table.md and the run logs. The clk_width_ratio of this section and the next divides by the toggle width of the counter alone, as the clkwidth bench did then, and the read port still took the SRAM nodes Q_B0 to Q_B7. Those benches still took their photocurrents from the schematic's ramp charge, so their shortest period was 107 to 137 ns. The figures over the true range follow the table.

| Row | tt | ss/85 C | ff/-40 C | Limit | Status |
|---|---|---|---|---|---|
| clk_width_ratio | 2.54 | 2.21 | 2.75 | at least 2 | met |
| counter toggle width (ps) | 602 | 862 | 443 | | |
| Clk on CLK_INT at 100 ns (ps) | 1533 | 1907 | 1221 | | |
| nonlinearity (%) | 3.99 | 4.17 | 3.82 | at most 3 | missed |
| dead time at 100 ns (ns) | 9.94 | 11.33 | 8.60 | | |
| shortest period (ns) | 122.8 | 137.4 | 106.7 | | |
| supply_current (uA) | 3.92 | 3.88 | 3.94 | at most 5 | met |
| trip_sigma, 40 samples (mV) | 5.65 to 5.96 over the corners, 5.96 at ss/85 C | | | at most 10 | met |
| pixel_area (um2) | 1318.3 | | | at most 702.25 (stretch) | missed |

The dead time is measured from PD crossing VREF to the fall of CLK_INT, so it holds the Select gate's delay as well.

With the fitted photocurrents the same layout gives the figures below. They come from `signoff sim signoff/pixel_sky130.toml linearity --corner tt,ss_85,ff_m40 -j 3`, from clkwidth and power run the same way, and from the logs of those runs. The runs shared a machine whose other cores were busy, so the times are wall times of one run on one core under that load.

| Figure | tt | ss/85 C | ff/-40 C |
|---|---|---|---|
| shortest period (ns) | 97.58 | 97.39 | 97.87 |
| longest period (ns) | 10240 | 10243 | 10238 |
| nonlinearity, weighted fit (%) | 4.81 | 5.46 | 4.17 |
| nonlinearity, unweighted fit (%) | 37.5 | 40.7 | 34.0 |
| largest deviation, share of full scale (%) | 5.06 | 5.78 | 4.35 |
| dead time at 98 ns (ns) | 9.47 | 10.60 | 8.44 |
| Clk on CLK_INT at 98 ns, linearity (ps) | 1533 | 1907 | 1220 |
| linearity run (s) | 1015 | 1004 | 1031 |
| clk_width_ratio | 2.54 | 2.20 | 2.75 |
| Clk on CLK_INT, clkwidth, at 97.6, 97.4 and 97.9 ns (ps) | 1533 | 1907 | 1220 |
| Clk on CLK_INT, clkwidth, at 10155, 10325 and 10123 ns (ps) | 1530 | 1900 | 1220 |
| clkwidth run (s) | 630 | 641 | 862 |
| supply_current at 1000.6, 1000.7 and 1000.0 ns (uA) | 4.04 | 4.09 | 3.95 |
| power run (s) | 299 | 371 | 393 |

The weighted nonlinearity rises from 3.99, 4.17 and 3.82 % to 4.81, 5.46 and 4.17 %, because the shortest period, where the dead time weighs most, moved to 98 ns. The estimate of the fourth review (U3), the same loop scaled to a true 100 ns, was 4.35 % at tt and 4.49 % at ss/85 C. The dead time at 98 ns is shorter than at the old shortest period (9.47 against 9.94 ns at tt), because the steeper ramp overdrives the comparator sooner. The supply current rises from 3.92 to 4.04 uA at tt, because the old "1 us" point ran at 1150 ns.

The extracted counter needs 602, 862 and 443 ps to toggle against 233, 358 and 157 ps on its schematic, while the Clk on CLK_INT widens only from about 0.8, 1.0 and 0.66 ns to 1.3, 1.65 and 1.04 ns. The chain closed at 2.75 toggle widths on the schematic therefore gave 2.17, 1.91 and 2.33 on the extracted pixel and missed the ratio row at ss/85 C. The closing now aims at 3.3 (a chain of 0.81 um on SKY130), which gives the figures above.

The dead time grew from 5.6 ns on the schematic to 11.6 ns at tt on the first layout, because the comparator's first-stage output X carried 3.64 fF of wiring and the drain junctions of its fingers, against one small gate on the schematic. The delay on the ramp grows with the square root of that capacitance (about 0.75 ns of dead time a femtofarad at 100 ns), and the nonlinearity follows the dead time. We tried three comparator layouts at tt, with the chain at 0.7 um:

| Layout | X wiring (fF) | Dead time (ns) | Nonlinearity (%) |
|---|---|---|---|
| as first drawn, pair as ABBAAB | 3.64 | 11.59 | 4.53 |
| X alone on its channel row, CLKB moved away | 2.38 | 10.57 | 4.14 |
| pair in four fingers a side, both X junctions shared (AAAABBBB) | 1.95 | 9.79 | 3.94 |

The last one was redrawn as AABBBBAA, which keeps the same X wiring with a common centroid, and the longer chain adds some dead time, so the final figures are those of the table above. None meets 3 %. The comparator has to be closed against a netlist that carries the wiring and junctions of X, which the sizing does not do yet.

## Count runs

The nine count runs are not part of CI. One run of 255 spikes on the extracted pixel took 13 to 24 minutes on one core of this machine while other runs shared it, about 3 to 6 s a spike against the 0.25 s a spike of the budget, so the nine runs would take over an hour and a half on two cores, and a run at 10 us with the 2.5 ns step about two hours. The runs made on the final layout (`signoff sim signoff/pixel_sky130.toml pixelcount --corner CORNER --at period=PERIOD`, the step of each row given):

| Corner | 100 ns, 2.5 ns | 1 us, 2.5 ns | 1 us, 25 ns | 10 us, 25 ns |
|---|---|---|---|---|
| tt | 0 errors (14 min) | 0 (24 min) | 86 | 186 |
| ss/85 C | 0 (14 min) | 0 (24 min) | 166 | 0 |
| ff/-40 C | 0 (14 min) | 0 (22 min) | 104 | 139 |

The count bench of these runs set the photocurrent to qramp / period from the schematic's ramp charge (qramp = 90.15 fC), so they were not made at their nominal periods. The periods below come from the linearity run on the same layout (`signoff sim signoff/pixel_sky130.toml linearity --corner tt,ss_85,ff_m40 -j 3`). The 100 ns and 1 us columns are its trial periods, at exactly those currents. The power bench's trials, at the count bench's step and reltol, agree within 0.2 ns (122.7 and 1150 ns at tt, 137.3 and 1287 ns at ss/85 C, 106.6 and 1002 ns at ff/-40 C). The 10 us column is T = Q / (Iph + I_extra) + t_dead through its two longest points (4.72 and 10.24 us), with t_dead from the trials. The fit through the trials alone gives 11.43, 12.78 and 9.96 us there.

| Corner | Fitted Q (fC) | Fitted t_dead (ns) | qramp / 100 ns | qramp / 1 us | qramp / 10 us |
|---|---|---|---|---|---|
| tt | 102.9 | 8.64 | 122.8 ns | 1150 ns | 11.37 us |
| ss/85 C | 115.1 | 9.74 | 137.4 ns | 1287 ns | 13.00 us |
| ff/-40 C | 89.7 | 7.23 | 106.7 ns | 1002 ns | 9.88 us |

The "100 ns" runs of the table above therefore counted at 107 to 137 ns, the "1 us" runs at 1.00 to 1.29 us, and the "10 us" runs at 9.9 to 13.0 us, so the ff/-40 C one fell short of 10 us. No count run has been completed since the benches fit their photocurrents. One at 100 ns at tt aimed its current at 99.63 ns from trials of 122.7 and 1150 ns, and then ran out of signoff's 30-minute limit for a run, on a machine whose other cores were busy, before its 255 spikes were done. The two trials add about 5 us of simulated time to the 25.5 us of a 100 ns count. The 10 us runs with the 2.5 ns step were not made. On the layout before the comparator redraw (the pair as ABBAAB), all nine runs held every code, with a 2.5 ns step at 100 ns and a 25 ns step at 1 us and 10 us, and an earlier 10 us run at tt with a 250 ns step miscounted from the 57th spike.

On the layout of the parasitic-aware sizing (the layout of 2426d43 and its select-gate tap), the bench fits its own photocurrent. The three 100 ns runs were made on 2026-12-21 with `signoff sim signoff/pixel_sky130.toml pixelcount --corner CORNER --at period=100n`, one core each while other runs shared the machine:

| Corner | Trials (ns) | Fitted period at 100 ns (ns) | Errors over 255 spikes | Run (min) | Fitted period at 1 us (ns) | Errors over 255 spikes | Run (min) |
|---|---|---|---|---|---|---|---|
| tt | 113.9, 1063 | 99.76 | 0 | 26 | 1000.3 | 0 | 48 |
| ss/85 C | 127.2, 1185 | 99.57 | 0 | 25 | 1000.6 | 0 | 48 |
| ff/-40 C | 99.2, 928 | 100.02 | 0 | 29 | 999.65 | 0 | 49 |

The 1 us runs were made with `--at period=1u`, three at a time on cores of their own while a CI run held two others. On the layout of this release, where the read port takes QA_B0 to QA_B7 (728f8f7), `signoff sim signoff/pixel_sky130.toml pixelcount --at period=100n --corner tt,ss_85,ff_m40 -j 3` fitted 99.80, 99.57 and 100.02 ns and held every code over 255 spikes at each corner, 12 minutes for the three runs on three cores. The 1 us runs were not made again on this layout, and no 10 us run is made yet.

The bench is listed in signoff/pixel_sky130.toml under the name pixelcount, which no row reads.

## SG13G2

The SG13G2 pixel is emitted and holds LVS between its two netlist paths, and its schematic runs as a loop at reltol 1e-5. The kit's PSP models derive the source and drain areas and perimeters of a device from its width when AS is zero, so the schematic devices carry their junctions. At reltol 1e-4 the loop stops with Newton failures during a spike, so the SG13G2 loop benches take 1e-5 from `looptol`.

At that tolerance a spike costs 11 to 27 s on one core, so the short forms of the SG13G2 loop benches would take about twice their CI allocation (fourth review V3). The count, Clk width and power benches are therefore listed in signoff/pixel_sg13g2.toml as pixelcount, pixelclkwidth and pixelpower, which no row reads, and are run by hand on the schematic. Their rows stay pending until the cost a spike is cut about three times. The linearity row is held on the front end alone (`benches/linearity_frontend.sp`) until the layout exists.

The figures below come from `signoff sim signoff/pixel_sg13g2.toml BENCH --corner CORNER` on commit a5e18f1, with `--at period=100n` for pixelcount, one run at a time on each of two cores of a shared machine.

| Bench | Figure | tt | ss/85 C | ff/-40 C | Limit |
|---|---|---|---|---|---|
| pixelpower | idd_mean_ua (uA) | 4.27 | 4.12 | 4.44 | at most 5 |
| pixelpower | spike_ns (ns) | 1051 | 1076 | 1007 | |
| pixelclkwidth | toggle_ps (ps) | 275.5 | 366.9 | 210.0 | |
| pixelclkwidth | clk_ps_100n (ps) | 1010.4 | 1315.6 | 765.7 | |
| pixelclkwidth | clk_ps_10u (ps) | 1000 | 1300 | 760 | |
| pixelclkwidth | ratio | 3.63 | 3.54 | 3.62 | at least 2 |
| pixelcount, 100 ns | errors over 255 spikes | 0 | 0 | 0 | 0 |
| pixelcount, 100 ns | period (ns) | 109.8 | 114.0 | 104.3 | |

The Clk widths at 10 us come out as whole multiples of 20 ps at every corner, and the ratio takes them because they are the narrower. They lie within 1.2 % of the 100 ns widths, but they were not held against a finer step. The SKY130 schematic shows the same at tt (1100 ps at 10 us against 1100.2 ps at 100 ns), so it belongs to the bench and not to the kit. The pixelcount runs at 1 us and 10 us were not made.

The cost a spike is the run's wall time over the spikes that the deck simulates, the spike count taken from the simulated span and the period that the run measured. The machine was shared, and each ngspice run held about one core throughout.

| Bench | Corner | Wall time (s) | CPU time (s) | Spikes | Seconds a spike |
|---|---|---|---|---|---|
| pixelpower, 18 us at 1 us | tt | 301 | 261 | 17 | 17.6 |
| pixelpower | ss/85 C | 257 | 253 | 17 | 15.4 |
| pixelpower | ff/-40 C | 280 | 276 | 18 | 15.7 |
| pixelcount, 100 ns | tt | 3126 | 3080 | 261 | 12.0 |
| pixelcount, 100 ns | ss/85 C | 2987 | 2980 | 261 | 11.4 |
| pixelcount, 100 ns | ff/-40 C | 3017 | 3009 | 261 | 11.6 |
| pixelclkwidth, bisection and loops | tt | 897 | 895 | 12 | |
| pixelclkwidth | ss/85 C | 878 | 876 | 13 | |
| pixelclkwidth | ff/-40 C | 717 | 715 | 12 | |

The toggle bisection takes most of a pixelclkwidth run, 600 s at ss/85 C and 430 s at ff/-40 C (about 11 s for each of its 40 to 56 transients of 9 ns), because the idle pixel is simulated along with the counter. The loop at 100 ns costs 22 s a spike at ss/85 C and 27 s at ff/-40 C (about 5.5 spikes in 620 ns), and the loop at 10 us 20 to 22 s a spike at the three corners (about 7 spikes in 60 us, at periods of 8.3 to 8.8 us). The split at tt was not recorded.

Those runs took their currents from the ramp charge, before the benches fitted their own. On the front end alone the linearity bench with fitted photocurrents covers 97.6 to 10,224 ns and reads 2.79, 3.33 and 2.31 % at tt, ss/85 C and ff/-40 C (`signoff sim signoff/pixel_sg13g2.toml linearity --corner tt,ss_85,ff_m40 -j 3`, 180 s), so over the true range the schematic misses 3 % at ss/85 C.

With the wiring allowance, the sizing of dd664c0 closed the SG13G2 chain at 1.295 um, because the counter then needed 1083 ps to toggle at ss/85 C on its parasitic-aware netlist, and the bare front end of the sign-off run read 3.16, 3.81 and 2.59 %. The counter's clock drivers and SRAM pull-up had been sized in multiples of each kit's least width, which on SG13G2 (0.15 um) made them a third as wide as on SKY130 (0.42 um) against a borrowed allowance of about the same size. They are now sized in um, the same on both kits (`DRIVERS_UM` and `SRAM_PULLUP_WIDTH_UM` in cotally/sizing.py), which leaves every SKY130 size as it was (`cotally check --kit sky130` reproduces its record). On the parasitic-aware SG13G2 counter of the earlier record's allowance, the toggle width at ss/85 C went from 1083 ps to 757 ps with the drivers alone (the first `make size` of the change) and to 609 ps with the pull-up as well (the togglewidth bench through `frontend.toggle_widths` at the three corners, with the record's roles changed one at a time from a scratch script that is not committed). On the final allowance, against 741 ps as sized, a pull-up twice as wide gave 634 ps and drivers twice as wide again 703 ps, so the SRAM write now sets most of it.

The allowance borrowed for a cell grows with the square root of its device area, so the larger drivers, pull-up and DRAM capacitor (3.09 um square, because the DRAM droop at ff, 85 C and 0.9 VDD rose with the wider pull-up) took more wiring in the second loop. `make size` was run twice on SG13G2 (`cotally size --kit sg13g2 --workers 7`, 2026-12-21, with `cotally wiring --kit sg13g2` between them, 39 and 38 minutes, 694 ngspice runs each, while other runs shared the machine). The record of the second loop:

| Figure, parasitic-aware | tt | ss/85 C | ff/-40 C |
|---|---|---|---|
| toggle width (ps) | 575 | 741 | 467 |
| Clk width (ps) | 1735 | 2307 | 1290 |
| dead time at 98 ns (ns) | 8.12 | 10.01 | 6.44 |
| nonlinearity (%) | 4.23 | 5.13 | 3.46 |

The chain is 1.1 um and the reset switch 0.36 um; the bias search ended at 3.37 uA, the supply row's bound less the overhead. The bare front end in `signoff run signoff/pixel_sg13g2.toml` reads 2.99, 3.60 and 2.46 %, against 3.16, 3.81 and 2.59 % before, and so still misses 3 % at ss/85 C. The probes of doc/comparator_study.md (second round) show why resizing the present comparator does not close the rest.

On the record of the second loop, `signoff sim signoff/pixel_sg13g2.toml pixelclkwidth pixelpower --corner tt,ss_85,ff_m40 -j 6` (2026-12-21, six cores) gave a Clk ratio of 5.12 at tt and 5.23 at ss/85 C on the bare pixel (toggle 272 and 348 ps, Clk on CLK_INT 1417 and 1855 ps at 98 ns, 1390 and 1820 ps at 9.9 and 9.2 us). The ratio is that high because the chain is closed on the parasitic-aware counter, whose toggle width is twice the bare one. pixelclkwidth stopped at ff/-40 C with a failed operating point, and pixelpower stopped at all three corners: timestep too small on the photodiode after 4.3 us at tt and 10.8 us at ss/85 C, and a failed operating point at ff/-40 C. The same benches ran at all three corners on the sizes of a5e18f1 (table above). Why they stop now was not traced.

On 2026-12-22 the SG13G2 lines took their finger counts (ng, as the SKY130 lines take nf) and the equation step a longer list of pair shapes, and SG13G2 was sized twice more (doc/comparator_study.md, the last section). Record of the second of those runs:

| Figure, parasitic-aware | tt | ss/85 C | ff/-40 C |
|---|---|---|---|
| toggle width (ps) | 542 | 701 | 442 |
| Clk width (ps) | 1635 | 2175 | 1217 |
| dead time at 98 ns (ns) | 6.95 | 8.57 | 5.56 |
| nonlinearity (%) | 3.51 | 4.22 | 2.89 |

The pair is 2.5/0.625 um, the mirror 1/0.5 um, the chain 1.05 um and the reset switch 0.36 um, VREF 0.61 V and the bias 3.42 uA (the supply target's bound). The bare front end in `signoff run signoff/pixel_sg13g2.toml` reads 2.45, 2.90 and 2.05 % (SIGNOFF OPEN, every failure on the pending list). `signoff sim signoff/pixel_sg13g2.toml pixelclkwidth pixelpower --corner tt,ss_85,ff_m40 -j 6` on that record gave a Clk ratio of 4.92 at tt and 5.00 at ss/85 C (toggle 264 and 340 ps on the bare counter, Clk 1321 and 1730 ps at 98 ns, 1300 and 1700 ps at 9.9 and 9.1 us) and a supply current of 4.20 uA at tt and 4.06 uA at ss/85 C at 1 MHz; at ff/-40 C both stopped in the operating point, with ngspice naming the photodiode's diode (timestep too small on the dantenna instance), which is not traced yet. pixelcount was not run on this record.

After the read port moved to the buffered copies QA_B0 to QA_B7, SG13G2 was sized once more on the scaled allowance of that layout, with the read port and the pixel's wiring on the counter of the toggle bench (record of a6f1837):

| Figure, parasitic-aware | tt | ss/85 C | ff/-40 C |
|---|---|---|---|
| toggle width, counter with the read port (ps) | 550 | 703 | 444 |
| Clk width (ps) | 1644 | 2186 | 1223 |
| dead time at 98 ns (ns) | 6.90 | 8.51 | 5.52 |
| nonlinearity (%) | 3.49 | 4.19 | 2.87 |

The chain closes at 1.055 um; the pair, mirror, reset switch, VREF and bias are as above. The bare front end in `signoff run signoff/pixel_sg13g2.toml` on a6f1837 reads 2.46, 2.91 and 2.05 % (SIGNOFF OPEN, every failure on the pending list). `signoff sim signoff/pixel_sg13g2.toml pixelclkwidth pixelpower --corner tt,ss_85,ff_m40 -j 6` on a6f1837 gave a Clk ratio of 3.52 at tt and 3.77 at ss/85 C with B0's toggle width taken in the pixel (372 and 453 ps on CLK_INT; 3.39 and 3.55 over every bit in the pixel, 4.96 and 5.03 over the counter alone), and a supply current of 4.20 and 4.06 uA; at ff/-40 C both stopped in the operating point as before.
