Design review findings
======================

We keep every finding against the pixel plan here, with the case that fails, the change it caused and the run that covers it. R1 to R11 come from the first design review, S1 to S5 from the second, T1 to T5 from the third, which reviewed the changes of the plan, and U1 to U5, V1 to V3 and M1 to M3 from the fourth, made after the pixel was laid out. P1 came from a bench of the laid-out pixel. A finding whose block is not built yet names the step of the order of work that must cover it, and its case stands in the reason of a row of ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Change
     - Covered by
   * - R1
     - serious
     - A five-transistor comparator on a 3 uA tail trips 5 to 7 ns late on the 100 ns ramp, and the loop then reads 3.3 to 6.7 % nonlinear on SKY130 and 3.2 to 4.1 % on SG13G2. The dead time left out the Clk width.
     - Dead time is the comparator delay plus the gate plus the Clk width. A set-reset one-shot keeps the comparator recovery out of it, VREF sits as low as headroom allows, and three comparator candidates are compared on both kits before any front-end layout (``doc/comparator_study.md``).
     - The nonlinearity row on the extracted SKY130 pixel (``benches/linearity.sp``) and on the SG13G2 front-end schematic (``benches/linearity_frontend.sp``) at three corners, the study and closing of ``make size`` (``[[study]]`` and ``[frontend.nonlinearity_pct]`` of each sizing record), and ``tests/test_frontend.py``, which holds the dead-time equation within 20 % of the loop at tt and the period equation within 5 % of the transient.
   * - R2
     - serious
     - Clk ends when the comparator releases, so its width is about 6 ns with three inverters and 4.5 ns with one, and the one-stage fault cannot fail the width row.
     - Clk comes from a set-reset one-shot cleared by its own output through the three-stage chain, so the chain sets the width (T2 replaced the earlier CMP and not CMP delayed). The chain stage length is closed so that the Clk width is 2.75 toggle widths at the narrowest corner. MR meets R_on C_sense at most W_clk / 5.
     - ``make size`` records the Clk width over the toggle width at every corner, and the same with the chain cut to one stage (``[frontend.clk_ratio]`` and ``[frontend.one_stage_ratio]``). ``tests/test_frontend.py`` holds the sense node within 10 mV of VDD after the reset at every corner at 100 ns and 10 us, standing in for the project row until the front end is laid out. The clk_width_ratio row runs on the extracted SKY130 pixel (``benches/clkwidth.sp``), which led the closing to aim at 3.3 toggle widths (``doc/pixel.md``). The chain fault follows in step 5.
   * - R3
     - serious
     - Without a capacitor the A node loses at most 1.5 % in 1 us at ss/85 C, yet 44 % at ff/85 C and 0.9 VDD, so the locked corners alone cannot size it.
     - The crossing row dram_droop_crossing, a hold bench that isolates A with the counter's own Clk edge, and a capacitor kept at its smallest legal size as a bound when that already meets the target. The switch lengths come from an off-current run at the crossing, because SG13G2's NMOS leaks more as it gets longer.
     - ``benches/hold.sp`` on bitslice at three corners and at 85 C, 0.9 VDD, and ``tests/test_sizing.py``, which holds the droop equation within a factor of 2 of the hold bench at tt.
   * - R4
     - serious
     - With Clkb from one loaded inverter the write stack pulls the SRAM while the DRAM gate is still closed, so A follows and the toggle is lost. The same race exists on the falling edge.
     - counterclk is self-timed. WRITE rises only after HOLD has risen, and HOLD falls only after WRITE has fallen, so WRITE lies inside HOLD whatever the Clk edge rate. A delay-based first cut failed with 1 ns Clk edges.
     - Project row toggle_errors on bitslice, with 100 ps and 1 ns Clk edges at every corner.
   * - R5
     - serious
     - Under a layout fault the count bench can only probe labelled nets, and reading through the bus needs Select, which blocks Clk.
     - Q of every bit and Dum are labelled in the top cell, and the count bench samples them at each fall of CLK_INT with Select low.
     - The SKY130 pixel labels CLK_INT, Q_DUM, Q_B0 to Q_B7 and A_B0 in its top cell, and the extracted netlist keeps those names. The count bench (``benches/count.sp``) samples them. Its nine runs do not fit CI and are made by hand (``doc/pixel.md``), so count_errors stays in ``signoff/pending``.
   * - R6
     - serious
     - Model loading on SKY130, 255-pulse count runs, fault reruns and the slower PSP model add up to at least 87 minutes of CI on two cores.
     - No closing in CI (the netlists are emitted from the committed record), every transient gets a maximum step sized to its events, and CI is timed under ``taskset -c 0,1`` at every issue.
     - CI time in each closing note.
   * - R7
     - serious
     - One mismatch figure taken from a minimum pair oversizes a 2/1 pair about fivefold, and a 1/4 mirror leaves the input pair in triode.
     - Each device type uses the kit's own mismatch formula at its drawn size, read from the kit's model files (``cotally/mismatch.py``), and every analog device of the comparator keeps V_DS at least V_dsat + 0.1 V. VREF is the lowest level that keeps it at the three corners and at 85 C, 0.9 VDD.
     - The trip_sigma row, 40 samples at three corners, on the extracted SKY130 comparator (the cell placed in the pixel) and on the SG13G2 comparator schematic (``benches/trip.sp``). ``tests/test_frontend.py`` holds the mismatch equation against 40 samples of the pair and the headroom at six conditions, standing in for the project row until the comparator is laid out.
   * - R8
     - minor
     - The opened Dum feedback leaves a floating gate, which is a singular matrix on SKY130 and an arbitrary 0.7 V on SG13G2.
     - The fault ties the cut gate to VSS, with a second entry to VDD, and a run with a singular matrix is no catch.
     - Dum fault (step 4).
   * - R9
     - minor
     - B7 is never written back to 0 within 255 pulses from clear.
     - Wrap presets write every bit back to 0. With the corrected B7 condition (S3) the B7 case is 10000000 with Dum set.
     - countwrap bench (step 3).
   * - R10
     - minor
     - A pulse running when Select rises completes, so the code read may be the old or the new one.
     - The tile and select benches accept either, and access time counts from the end of that pulse.
     - tile and select benches (step 6).
   * - R11
     - minor
     - The window and two guard rings leave about 440 um2 for some 260 transistors against the stretch area row.
     - A floorplan estimate comes before the pixel is assembled.
     - ``doc/floorplan.md`` gives the estimate and the SKY130 pixel as built (1318.3 um2, pixel.area_um2 of the sign-off run). The blocks alone take 884 um2, so the stretch row is out of reach with the present cells.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Status
     - Failing case
     - Change
     - Covered by
   * - S1
     - gate drawn, bench not built
     - Select rising less than one latch delay before Clk lets a pulse start and then cuts it short. A runt can toggle Dum alone, and the counter then counts down. Eight read phases 12 ns apart step over this window.
     - The gate towards the counter must take Clk delayed past the closing of the Select latch. The select bench must sweep both Select edges in fine steps around Clk's rise and check the codes for several pulses after each read.
     - selgate takes Select into a latch enabled by NOR(Clk, Clk delayed) and gates the delayed Clk towards the counter (T1 of the third review). The select bench sweeping both edges comes with the pixel (step 5); the case stands in the reason of ``cotally:sky130:pixel``.
   * - S2
     - fixed
     - When HOLD ends the old charge on A is shared with the SRAM node through the DRAM gate, and a large C_A against a weak pull-up can flip the bit back.
     - The DRAM gate is fed from a buffer on the SRAM, never from Q, so A charges from the buffer. A second path remains. When A changes, the stack device it opens joins the high SRAM side to the stack's inner nodes, which the write left at VSS. The sizing run measures that dip and fails below 0.75 VDD. The worst figures are 0.895 VDD on SKY130 and 0.906 VDD on SG13G2, both at ff, 85 C, 0.9 VDD. A minimum SG13G2 SRAM with a 3 um stack falls to 0.690 VDD at ss/85 C and fails the check. With a 2 um stack it fell to 0.726 VDD until the counter clock drove HOLD and WRITE through two devices, and since the SG13G2 lines carry their finger counts (2026-12-22) it keeps 0.798 VDD, which is listed as a miss (``cotally:miss:disturb_run_catches_a_wide_stack_on_a_minimum_sram``).
     - toggle_errors on bitslice over 8 mismatch samples at every corner (SKY130 extracted, SG13G2 schematic in ``tests/test_toggle_sg13g2.py``), and the disturb check in ``cotally/sizing.py``.
   * - S3
     - fixed in the model
     - With A6 in its condition B7 holds 10000000 after pulse 255 and then counts down, so 300 pulses read 211 in place of 44.
     - B7 toggles on Dum and not A5 to not A0, without A6. ``cotally/gray.py`` follows, and in the counter B7 is a graybit with APREV tied high.
     - ``tests/test_gray.py`` (pulse 256 returns to zero). The B7 wrap preset is 10000000 with Dum set (step 3).
   * - S4
     - not built yet
     - A flash that takes PD to VREF faster than the comparator recovers leaves CMP high with no new edge, so PD falls to VSS and the pixel stops until the next GR.
     - While GR is high the one-shot must fire again when CMP stays high well past its normal recovery. An overload bench steps the photocurrent above range and back and requires the spikes to resume.
     - Overload bench with the pixel (step 5); the case stands in the reason of ``cotally:sky130:pixel``. The one-shot of step 2 fires only on a new rising edge of CMP, so it does not yet fire again.
   * - S5
     - still open
     - The plan cuts the first release with the SG13G2 layout rows pending, which no release may do.
     - The SG13G2 layout, extraction and sign-off move ahead of the hand-over views and the release, and only the gain-cell memory stays for the next release.
     - Reason of ``cotally:sg13g2:layout``.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Change
     - Covered by
   * - T1
     - serious
     - The Select latch, transparent while Clk is low, reopens while the delayed Clk towards the counter is still high. Select falling just after Clk's fall then passes a pulse up to the delay long to the counter, which can toggle Dum alone. Select rising in the same window cuts a running pulse short.
     - selgate enables its latch by NOR(Clk, Clk delayed), so the latch stays closed until the delayed pulse has ended, and the delay is the latch's closing time plus several resolution time constants at ss/85 C.
     - The gate is in the front end of both kits (comparator issue). The select bench that sweeps both Select edges around both Clk edges comes with the faults and the runt case (issue 9), and the case stands in the reason of ``cotally:sky130:pixel``.
   * - T2
     - serious
     - Clk = CMP and not CMP delayed is only as wide as CMP's low time before it, so a re-fire after a short drop is a runt, and above the range of light every spike can fall in the band where Dum toggles alone.
     - The one-shot is a set-reset latch set by CMP's rising edge and cleared by its own output through the three-stage chain, re-armed only after CMP has been low, so every pulse is the chain's width.
     - ``make size`` records the Clk width over the counter's toggle width at every corner (``[frontend.clk_ratio]``, whose toggle widths now come from the nine-bit counter, ``benches/togglewidth.sp``). The re-fire timer biased from VBN and the overload bench are not built yet (issue 9).
   * - T3
     - serious
     - The CI estimates summed to 66 minutes, and about 90 once the SG13G2 layout, the fault re-runs and the tile were counted.
     - Every issue measures itself against the allocation in the architecture's Budgets. The counter's own count row runs at 100 ns only, and every fault aims at the cheapest row that it breaks.
     - The cost of one 255-pulse count on the counter is measured on both kits and given with the CI time in each closing note. The counter's figures are in ``doc/counter.md``. On the extracted SKY130 pixel one count run took 13 to 20 minutes on one core, about 3 s a spike against the 0.25 s allocated, because the loop needs gear, trtol 1 and reltol 1e-4 to count right (``doc/pixel.md``). The nine pixel count runs are made outside CI and count_errors stays pending.
   * - T4
     - minor
     - The SG13G2 PCell draws a finger under 0.3 um that is no multiple of 10 nm without contacts, and the record held 0.175 um stacks.
     - Widths under 0.3 um are rounded up to 10 nm on SG13G2 wherever sizing makes them (``Kit.finger``), and the record is refused with the role named if one is still off that grid.
     - ``tests/test_kits.py`` at 0.245 um and a test over every finger of both sizing records (``tests/test_sizing.py``). That a script given 0.175 um refuses it or draws contacts comes with the SG13G2 layout (issue 10).
   * - T5
     - minor
     - With only APREV of B7 tied high, APREVB stays on NOT A6, so in 10000000 with Dum set the condition gate's PMOS is off and its pull-down on, and B7 misses the wrap.
     - In the counter B7 is a graybit with APREV tied high and APREVB tied low.
     - count_wrap_errors from 10000000 with Dum set (``benches/countwrap.sp``) on the extracted SKY130 counter and the SG13G2 counter schematic at three corners.

Fourth review
-------------

The measurements behind U1 to U5 were made on the pixel as first laid out. V1 to V3 and M1 to M3 came from reading the plan's changes that followed them. U1, U4, V2 and V3 belong to the comparator and loop-budget work and are not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Change
     - Covered by
   * - U2
     - serious
     - The closing ran on netlists with no junctions and no wiring. The counter's toggle width was 233, 358 and 157 ps on the schematic against 602, 862 and 443 ps extracted, and the clock nets carry 22 to 31 fF of wiring.
     - Every SKY130 device carries AD, AS, PD and PS from its drawn fingers and a 0.29 um diffusion, in both netlist paths. ``cotally wiring`` reads signoff's extraction of every laid-out cell into the ``[wiring]`` table of the sizing record, and the characterisation and closing decks add it as one capacitor a net inside its own cell. The closing's one-shot and loop decks drive what the pixel hangs on their nets. The record keeps the toggle width, Clk width, dead time and nonlinearity of the parasitic-aware netlist per corner (``[aware]``), and ``cotally compare`` holds them against the extracted pixel after every sign-off run.
     - ``tests/test_junctions.py`` (geometry by hand, the drain junction of an AC run within 10 % of the model's own parameters on both kits, fingers against the drawn rows), ``tests/test_wiring.py``, ``tests/test_compare.py``, ``make size`` of this work and ``cotally compare --kit sky130`` in ``make test``.
   * - U3
     - serious
     - The loop benches set the photocurrent from the schematic's ramp charge, so the "100 ns" point ran at 123 ns at tt and 137 ns at ss/85 C on the extracted pixel.
     - Every loop bench finds its photocurrents on the netlist under test and aims at 98 ns and 10.2 us. The linearity measure prints the shortest and longest period it measured and fails when they do not reach 100 ns and 10 us.
     - ``benches/linearity.sp``, ``linearity_frontend.sp``, ``clkwidth.sp``, ``power.sp`` and ``count.sp``, and ``tests/test_measure_linearity.py`` (a case just past each end, points in both orders, a garbled file). The nonlinearity row on the extracted SKY130 pixel at three corners.
   * - V1
     - serious
     - T = Q / Iph + t_dead. One trial period scaled in proportion stops short at one end, because the dead time does not scale with the current (101.7 ns from a 123 ns trial).
     - Two trial currents and a fit of Q and t_dead, aimed just inside the range. Past 1 us the linearity decks fit again through their last two points with a current that adds to the photocurrent, because the charge per ramp falls at low currents.
     - The same benches and measure as U3.
   * - M1
     - minor
     - A 15 % relative tolerance alone is too tight for a 1 % nonlinearity or a 100 ps width.
     - ``cotally compare`` fails a figure only past 15 % and past an absolute floor (0.3 points, 20 ps, 0.3 ns).
     - ``tests/test_compare.py``, a figure just past each bound on both sides and each floor.
   * - M2
     - minor
     - An allowance borrowed from the other kit scaled with the area ratio, where wire length goes with the side.
     - SG13G2, which has no layout yet, takes each SKY130 net scaled by the square root of the cells' estimated area ratio, and the record keeps both areas and the scale.
     - ``tests/test_wiring.py`` and the ``[wiring]`` table of ``sizing/sg13g2.toml``.
   * - M3
     - minor
     - A closing that ended outside a limit wrote no record, so the row could not be carried as unmet with its best value.
     - The record is written with the best values and an ``outside_limit`` list, and the run then exits non-zero. ``make size`` sizes both kits either way.
     - ``tests/test_sizing.py`` (a record outside a limit exits non-zero, a droop just past its limit in both orders, a missed droop target keeps the best capacitor) and ``tests/test_frontend.py`` (the record lists every figure outside a limit).
   * - P1
     - serious
     - Toggle width bisected on a lone counter; in the pixel the read port loaded Q_B0, ratio 1.72 at ss/85 C.
     - The read port takes the buffered copy QA.
     - clkwidth on the extracted pixel.
   * - U5
     - serious
     - The pixel is a 111 x 11.9 um strip, 9.4 times as wide as it is tall, which no array samples at one pitch.
     - The pixel must be redrawn square within 25 %, with the counter folded around the window, before the tile.
     - Not built. The pending row ``cotally:sky130:square_pixel`` holds it.
