# SKY130 counter cell layouts

The six counter cells (counterclk, membit, dumbit, graybit, bitslice and counter) are drawn by Magic Tcl from the schematics in cells/sky130 and the device sizes in params.tcl. The devices are drawn directly in diffusion, poly and contacts, in two mirrored rows that share diffusion between series devices, and they are wired in li1, met1 and met2 through a channel between the rows. The layout reads its devices, nets and port order from the schematic and the role of each device from its template, so a new sizing needs only a rebuild, as long as every finger still fits its band.

## Frame

Every cell has the same vertical frame, so that cells abut with their rails, bands, well and channel rows aligned. From the bottom:

| Part | Height (um) | Contents |
|------|-------------|----------|
| below the n band | 0.14 | VSS rail (0.31 um of met1 over li1, under the band), p taps at the cell bottom |
| n band | 0.84 | nfet fingers, hanging from the top of the band |
| channel | 3.115 | seven routing rows on a 0.42 um pitch |
| p band | 0.985 | pfet fingers, standing on the bottom of the band, in the nwell |
| above the p band | 0.18 | VDD rail, n taps inside the well above the narrow pfets |

The cell is 5.26 um tall. The psdm of the p taps reaches 0.125 um below the cell, so the bounding box that signoff measures is 5.385 um tall. The bands are set by the widest fingers, sram_n and cap_p, and are fixed in rules.tcl. A role whose finger no longer fits its band stops the build with a message that names the role, and so does a role whose fingers do not add up to its width within 0.5 %. The pfets of 1.68 um in counterclk are drawn as two fingers.

A tap shares its strip with fingers of up to 0.42 um (`frame(tap_finger)`), which keep the 0.27 um diffusion spacing below the n taps and above the p taps. The cell top is set by the well's 0.18 um enclosure of the p band, which ends 5 nm above that stack. The build fails where a tap would stand beside a wider diffusion. Every pfet of counterclk is wider, so its n tap stands in a gap left in its p row.

The channel rows carry met1 for the nets of a cell. Four rows also carry a met2 line that runs through every cell for a net shared by all bits:

| Row | met2 shared line | Edge nets |
|-----|------------------|-----------|
| 0 | WRITE | |
| 1 | | POUT over the membit (met2) |
| 2 | HOLDB | AB, APREVB (met1) |
| 3 | CLR | COND (met1) |
| 4 | HOLD | |
| 5 | | PIN (met2) |
| 6 | | A, APREV (met1) |

The rows of A, AB and COND are found by the search in membit, and graybit takes them from its plan (`=membit:A`).

## Rows and routing

Each per-cell file gives its n row and p row as chains of nets and devices (`row membit n {A xn5 QA xn4 VSS ...}`), so that series devices share their junction. A net named at two junctions of a chain, a port, or a net that reaches a gate is contacted; a junction between two series devices and nothing else is not. A device named twice is drawn as two fingers. `align` puts an nfet and a pfet (or two junctions) at one x, and gates of one net then share their poly. A net written with `+` widens its junction by 0.13 um, and `@X` sets the least x of a chain.

Junctions are 0.28 um wide whether contacted or not, so that a gate pad always clears the poly of the next gate. Where the finger width steps, the junction grows by 0.05 um for poly.7. Each contacted junction off the rails has an li1 stub into the channel, up to the row of its net, and each gate runs in poly to a contact on the row of its net. A gate pad may stand up to 0.2 um off its gate, or up to 0.6 um with a poly bridge of 0.15 um along the row, and the places are tried in order: clear of the columns through the channel, clear of the stubs of its own row, then the nearest. Two pins of one net on a row either share one pad (a gate through its poly, two stubs whose li1 overlaps) or keep their cuts 0.36 um apart, since the fillers join their metal and not their cuts. A net whose only pin is a column through the channel (QA) needs no row; where it is a port, as QA of membit is for the read port, it is labelled on that column, and the levels above label it on a patch over that label.

Every net of the channel gets one row. Nets whose spans do not meet can share a row. Shared lines and edge nets with a row number have theirs fixed, and a search places the other nets, checking the li1, poly, met1 and met2 shapes of each against those already placed. Shapes of one net that face each other are joined by a filler. `apart` keeps two nets two rows apart wherever they run side by side. In membit it keeps A away from Q, QB, X and HOLD.

The device orders of membit and of the ladder were chosen outside the build, by running every split of their devices into two chains (and, for the ladder, a few junction widenings and p offsets) through this placement and search and keeping the narrowest that routes. When cap_p grew to 0.985 um, the search put AB of membit on row 3 with COND, and no ladder order routed beside it. Widening the Q junctions of membit (`Q+`) puts AB back on row 2 at no cost in width.

The rows of counterclk were chosen the same way, over the orders of its six blocks (the HDB and HD chain, the HOLD inverter, the WRITE inverter, the NOR, the NAND and the WDB and WD chain), with the blocks that end on VDD joined into one p chain, and then, for the narrowest orders, over the widening of each VDD junction in that chain and over dropping or adding one alignment. The p row, with 18 fingers, sets the width. Its n tap needs a gap of 0.95 um between wide diffusions, which costs 0.3 um after the long VDD chain, and its two p taps stand under the narrow nfets of the HDB and WD chains:

| Row | Chains |
|-----|--------|
| n | `HDB xn7 VSS xn8 HD`, `VSS xn3 HOLD xn3b VSS`, `VSS xn6 WRITE xn6b VSS`, `HOLDB xn1 VSS xn2 HOLDB`, `VSS xn1b HOLDB`, `WRITEB xn5 N2 xn4 VSS`, `WDB xn9 VSS xn10 WD` |
| p | `HDB xp7 VDD xp8 HD`, `VDD xp3 HOLD xp3 VDD xp3b HOLD xp3b VDD+ xp6 WRITE xp6 VDD xp6b WRITE xp6b VDD+ xp1 N1 xp2 HOLDB xp2 N1 xp1 VDD`, n tap, `WRITEB xp5 VDD xp4 WRITEB`, `WDB xp9 VDD xp10 WD` |

## Junction geometry

Every SKY130 device in cells/sky130 carries nf and its source and drain geometry, so that the closing sees the junctions that the layout draws. AD, AS, PD and PS follow the formulas of the kit's xschem symbols over a 0.29 um strip, with int((nf+1)/2) drain strips and int((nf+2)/2) source strips of the finger width W/nf. nf is the number of fingers that the rows draw for the device. It is given in the template (`fingers=2`) and in the Hdl21 generator, and tests/test_junctions.py holds it equal to the rows. Note that nf also sets the finger width that the model sees, as in the extracted netlist.

Parallel devices drawn as one run of fingers (XN3 and XN3B, XN6 and XN6B, XP3 and XP3B, XP6 and XP6B of counterclk) stay separate devices, so that the rows and the LVS merge see them as before. Each is marked `parallel=2` and carries half of the geometry of the whole run, which counts their shared strips once. XN1 and XN1B stand in different chains and keep their own geometry. A strip shared by two series devices is counted by each of them, as the symbols do. LVS is not affected, because netgen drops nf and the junction parameters and adds up the widths of parallel fingers.

SG13G2's model subcircuits derive the geometry from w and ng when AS is zero, so its netlists keep w and l only.

## Hierarchy

graybit places its ladder left of a membit, with the ladder pfets over its nfets, and dumbit places a membit alone. bitslice and counter place their instances left to right in schematic order. Where two instances bring different nets to one slot (a layer and a row) of their common edge, a joint is drawn between them:

- slots with one net on both sides pass straight,
- two met1 rows that swap nets cross, the upper one dropping in li1 under the lower one (Dum to B0),
- an edge net that the parent ties to a rail runs in met1 along the joint to that rail (COND of dumbit, APREV and APREVB of B7),
- every other slot ends at the joint.

A met2 port tied to a rail (PIN of B0) is tied over met3 with stacked vias. POUT crosses the membit of its own bit in met2 on row 1 and moves to row 5 through met3 just before the right edge, where the next graybit takes it as PIN. Every port is labelled on metal in the top cell, on a pin of its net or on a patch over the subcell's label, and is made a port in the order of the `.subckt` line.

Every nfet is within 5.3 um of a p tap of its own cell and every pfet within 8.2 um of an n tap, well inside the 15 um tap distance (measured from gate centres to tap centres on the GDS of counterclk, membit, graybit and counter). The MOS capacitor of membit is an ordinary pfet in the p band, so its well is at VDD.

## Files

| File | Contents |
|------|----------|
| rules.tcl | design rules in internal units and the frame |
| netlist.tcl | reading the schematic and the roles of its devices |
| rows.tcl | row descriptions, placement, diffusion, poly, contacts, rails and taps |
| channel.tcl | channel pins, the row search and the channel wiring |
| cells.tcl | instances, edges, joints, ties, ports and GDS output |
| floorplan.tcl | rows of the shared lines |
| CELL.tcl | rows, alignments, taps and edge nets of each cell |
| photodiode.tcl | the photodiode, its contact ring and PD tab |
| pixel.tcl | the pixel floorplan, guard rings, routes and labels |
| build.tcl | the build, which exits 1 on any error |

## Rebuilding

From the project root:

```
make layout
signoff run signoff/pixel_sky130.toml --only drc,lvs,pex
```

The build writes build/gds/CELL.gds with the top cell named after the cell, in under a second. It fails with a message for a finger that does not fit, a device missing from the rows, a device between the wrong nets, or a channel that the search cannot route.

## Results

These figures were reported by `signoff run signoff/pixel_sky130.toml --only drc,lvs,pex` (signoff 1.6c) on the present params.tcl and netlists, with cap_p at 0.985 um and the parallel drivers in counterclk. The comparator and frontend rows come from the same run on 8780684, after the comparator was redrawn for the capacitance of X (see Comparator output node). All twelve cells pass drc, lvs and pex. The photodiode and the pixel are covered in the Pixel section. The oneshot, frontend and biasref rows come from the run on the final layout of this work, with the chain at 0.81 um, and biasref (the column's copy of the comparator tail, which only the benches use) is drawn so that the rows whose benches take the column bias are judged on extracted netlists. The last column was reported by the same run on the layout scripts of b8af580 with the same sizes, before the front-end cells and the read port were drawn.

| Cell | Transistors | Width (um) | Area (um2) | Area at b8af580 (um2) |
|------|-------------|------------|------------|------------------------|
| counterclk | 25 | 11.77 | 63.38 | 82.59 |
| membit | 16 | 6.635 | 35.73 | 48.63 |
| dumbit | 16 | 7.135 | 38.42 | 51.81 |
| graybit | 22 | 9.655 | 51.99 | 72.24 |
| bitslice | 63 | 30.16 | 162.41 | 217.16 |
| counter | 217 | 98.245 | 529.05 | 726.85 |
| comparator | 9 (25 fingers) | 30.655 | 165.08 | |
| reset | 2 (4 fingers) | 2.71 | 14.26 | |
| oneshot | 30 (31 fingers) | 13.965 | 75.20 | |
| selgate | 28 | 11.94 | 64.30 | |
| frontend | 69 (88 fingers) | 59.27 | 319.17 | |
| readport | 38 | 12.32 | 66.34 | |
| biasref | 1 (5 fingers) | 7.73 | 41.63 | |

The counter takes 2.4 um2 a transistor. The 400 um2 target is not met. The savings came from four changes: the strip above the p band shrank from 1.16 to 0.18 um once the n taps stood above the narrow pfets (0.98 um of height), the membit went from three n chains to two (7.64 to 6.635 um), the ladder pfets moved over the ladder nfets (3.71 to 3.02 um), and counterclk joined its inverters and NOR pull-up into one p chain (12.975 to 11.77 um).

What limits the density now:

- The channel is 3.1 um of the 5.385 um. Each net still takes one straight met1 wire on one row, and A needs a free row between it and Q, QB, X and HOLD. Membit routes in six rows (shared lines on rows 0 to 3), but none of the ladder orders we tried routes beside it, with only the two met2 rows next to A left for PIN and POUT. POUT crossing the membit in met3 could free one of them, for 0.42 um of height.
- The membit n row is its critical row. sram_p (0.45 um) and switch_p (0.5 um) are aligned over short nfets and stretch them, and cap_p (0.985 um) takes 1.3 um of the p row.
- counterclk is 11.8 um wide, 12 % of the counter. Its p row holds 18 fingers of 0.84 um, and none leaves room for the n tap above it.
- The p taps put 0.125 um of psdm below the cell, which counts in the bounding box, and the joints (the crossing between Dum and B0, the ties of dumbit and B7) take 2.6 um of the counter's width.

The DRAM node of B0 in the extracted bitslice (`signoff extract signoff/pixel_sky130.toml bitslice`, read from build/extracted/bitslice.spice) was measured on this layout and on the layout of b8af580, both with the present sizes:

| Capacitance of A_B0 (fF) | b8af580 | Now |
|--------------------------|---------|-----|
| total wiring | 2.83 | 3.05 |
| Q_B0 | 0.28 | 0.23 |
| QB | 0.18 | 0.35 |
| HOLD | 0.14 | 0.17 |
| X | 0.01 | 0.02 |
| COND | 0.00 | 0.27 |

A now runs the whole width of the membit on row 6, since the switch sits at the left end. QB is kept two rows off A like Q, and its coupling still grew, since the two QB gates shared by an nfet and a pfet cross the whole channel in poly under A. When the SRAM flips, Q and QB move in opposite directions, so the charge on A follows the difference of the two couplings, which is 0.13 fF now against 0.11 fF before. COND settles between pulses, while A is driven.

The single-row cells that came before took 9.6 um2 a transistor, with 7.4 fF on the DRAM node and 0.70, 0.66 and 0.72 fF of coupling to Q, HOLD and X.

## Front-end cells and read port

The comparator, reset, oneshot, selgate and readport cells are drawn in the same frame as the counter cells, so they abut in one row. The pixel places the frontend and the readport as a second row above the counter, mirrored so that the two rows share the VDD rail and the n well. Every net of these cells stays in li1 and met1, except CMP and CLKB, which cross between instances in met2 on rows 5 and 1. No met3 is drawn.

Wide roles are split into fingers of their band, and the build checks that the fingers add up to the role's width within 0.5 %:

| Role | Size (um) | Fingers |
|------|-----------|---------|
| cmp_tail_n | 4 / 1 | 5 of 0.8 |
| cmp_enable_n | 4 / 0.15 | 5 of 0.8 |
| cmp_pair_n | 2 / 2 | 4 of 0.5 |
| cmp_mirror_p | 1 / 1 | 2 of 0.5 |
| reset_p | 2.595 / 0.15 | 3 of 0.865 |
| clkb_p | 1.3 / 0.15 | 2 of 0.65 |

The long gates (0.6, 0.63, 0.7, 1 and 2 um) needed no change to the library, since a gate longer than a pad already narrows to the pad's width in the channel. The roles of the readport bits and of the oneshot delay chain come from loops in their templates. netlist.tcl evaluates the name format of each call in a loop for every value of the loop variable, over the literal range, or for a range given by a template variable, as long as the schematic holds the device named.

### Rows

| Cell | n row | p row | Width set by |
|------|-------|-------|--------------|
| comparator | p tap, `S xn3 D xn3 S xn4 X xn4 S xn4 X xn4 S xn3 D xn3 S`, p tap, `CMP xn5 VSS xn1 T xn2 S ...` (ten tail and enable fingers) | n tap, `D xp1 VDD xp2 X xp2 VDD xp1 D`, `X xp3 VDD xp4 CMP` | the n row: 16 um of pair gate and 5 um of tail gate |
| reset | | `VDD xp2 PD xp1 VDD xp1 PD xp1 VDD` | the four p fingers and the n tap at the left end |
| oneshot | CMPB inverter, both NORs and the SB NAND in one chain, the CLK and QB NANDs, the delay chain and the CLKB inverter | the same, with a gap for the n tap before the CLK NAND | both rows, of 15 and 16 gates, and the tap gap |
| selgate | NOR and delay inputs, second delay stage, ENB inverter and counter gate, SELL inverter, latch, select NAND | the same, with a gap for the n tap before the NAND | the breaks between its six n chains and the tap gap |
| readport | select NAND and inverter, then four chains of two bits (`D0 xn10 R0 xn11 VSS xn13 R1 xn12 D1`) | the same, gate over gate | the n row: 19 gates in five chains |

The input pair is drawn as AABBBBAA and the mirror is interleaved as ABBA (see below). The comparator's pair, tail and mirror fingers and every pfet of oneshot and selgate are wider than 0.42 um, so their taps stand in gaps left between chains (`@X`). In the latch of selgate the n chain runs two places right of the p chain. Aligned gate for gate, EN and ENB would cross twice between the bands, which no row order allows.

### Comparator output node

The delay of the comparator on the ramp grows with the capacitance of its first-stage output X, and on the extracted pixel it is most of the dead time. A femtofarad more on X costs about 0.75 ns of dead time at 100 ns, against 0.08 ns on CMP and under 0.05 ns on any net of the one-shot or the select gate. These were found by adding 1 fF to one net at a time in the extracted tt netlists of bea91ef and 23659c0. The comparator is therefore drawn to keep X short and alone:

- The pair is drawn as AABBBBAA in fingers of 0.5 um. Interleaved as ABBAAB in fingers of 0.665 um, it put its X junctions four gates apart, one of them at the end of the chain. Now both X junctions are shared and two gates apart, and the pair keeps a common centroid.
- The mirror's X junction and the pullup's X junction stand over the two X junctions of the pair, so X is two li1 columns joined by one met1 wire on row 4.
- Every other net over the pair is kept two rows off X (`apart`), and CLKB crosses the comparator in met2 on row 1 instead of beside X.

The comparator is 5.23 um wider, which the upper row of the pixel absorbs. The pair was first drawn as AAAABBBB, with the same X wiring but its centroids 9.12 um apart, so that a process gradient across the comparator would become an input offset, which the mismatch model of the benches does not show. AABBBBAA keeps X as it was (1.97 fF) and puts the two ends of the pair on A, which adds about 1.9 fF of wire to PD and 1.6 fF to D.

Wiring capacitance from `signoff extract signoff/pixel_sky130.toml pixel`, and the dead time and nonlinearity from `signoff sim signoff/pixel_sky130.toml linearity --corner tt`, at each step:

| Layout | X wiring (fF) | CMP wiring (fF) | Dead time (ns) | Nonlinearity (%) |
|--------|--------|----------|----------------|------------------|
| 2289a1f, as before | 3.64 | 4.48 | 11.59 | 4.53 |
| bea91ef, X alone on row 6, CLKB on row 1 | 2.38 | 3.48 | 10.57 | 4.14 |
| cb2901b, pair as AAABBB | 1.95 | 3.48 | 10.10 | 4.00 |
| 23659c0, pair as AAAABBBB | 1.95 | 3.73 | 9.79 | 3.94 |
| pair as AABBBBAA, chain at 0.81 um | 1.97 | 4.40 | | 4.10 |

The last step left the wire on X as it was. About 0.08 ns of its 0.31 ns came from the pair's junctions, and the rest from the narrower pair fingers in the device model, since the delay of X still differs by 0.25 ns between the two layouts with the pair's junction areas and perimeters set to zero in both netlists.

At ff_m40 the same bench gives 3.81 % and 8.51 ns on 23659c0, against 4.52 % and 10.11 ns on 2289a1f. At ss_85 the period at the 100 ns point is 136 ns, so on both layouts the transient ends before the fifth Clk and the bench reports no nonlinearity. It does report the dead time, 11.36 ns against 13.45 ns. We reran the two ss_85 decks by hand with the transient stretched from six to eight periods, which gave 4.17 % against 4.70 %. None of the three corners meets the 3 % row. With the pair as AABBBBAA and the chain closed at 3.3 toggle widths (0.81 um, which widens Clk and so the dead time), the bench, now over seven periods, gives 4.10, 4.34 and 3.95 % at tt, ss_85 and ff_m40 (doc/pixel.md).

### Hierarchy

The frontend places the reset switch, the comparator, the one-shot and the select gate in this order, which is the order of the schematic. PD and GR leave the reset switch on met1 rows 0 and 2 and meet the input pair at the left end of the comparator, so PD runs 11.0 um in all, over the reset switch and the A half of the pair. CMP passes to the one-shot on met2 row 5 and CLK to the select gate on met1 row 5.

CLKB runs from the one-shot back to the reset switch. The parent carries it over the comparator as a bridge. Where a net leaves an instance on a slot and a later instance takes it on the same slot, the parent draws a straight wire over the instances between them. The build fails if one of those holds instances or draws on that layer near the row. The comparator draws no met2 on row 1, so CLKB crosses there, away from X and CMP.

### Ports for the pixel

Ports listed by `landing` get at least 0.42 um of met1 on their row, so that a via stack from met3 or met4 can land on them. Every port below lies on met1 in a channel row, and met2 and met3 are free over it. Coordinates are in um in the cell as drawn, before the pixel mirrors it, and the rows are at y = 1.255 + 0.42 r.

| Cell | Port | Row | y | x |
|------|------|-----|---|---|
| frontend | PD | 0 | 1.255 | 0.815 to 11.835 |
| frontend | VREF | 0 | 1.255 | 13.825 to 20.955 |
| frontend | VBN | 0 | 1.255 | 23.50 to 31.985 |
| frontend | GR | 2 | 2.095 | 0.47 to 32.285 |
| frontend | CLK | 5 | 3.355 | 39.325 to 49.03 |
| frontend | CLK_INT | 0 | 1.255 | 52.72 to 53.565 |
| frontend | RS | 0 | 1.255 | 57.63 to 58.05 |
| frontend | CS | 2 | 2.095 | 58.06 to 58.48 |
| readport | RS | 0 | 1.255 | 0.46 to 0.88 |
| readport | CS | 2 | 2.095 | 0.89 to 1.31 |
| readport | Q_B0 to Q_B7 | 2 | 2.095 | 0.42 um pieces centred at 3.20, 4.06, 5.73, 6.59, 8.26, 9.12, 10.79, 11.65 |
| readport | D0 to D7 | 1 | 1.675 | 0.42 um pieces centred at 2.43, 4.40, 4.96, 6.93, 7.49, 9.46, 10.02, 11.99 |

The met2 of the frontend lies on row 5 from x = 23.03 to 34.195 (CMP) and on row 1 from x = 2.13 to 46.525 (CLKB). The readport has no met2.

## Pixel

The pixel (top cell `pixel`, drawn by pixel.tcl, with the photodiode cell of photodiode.tcl) has two rows of the frame. The counter is the lower row as drawn. The frontend and the readport form the upper row, flipped in y so that their VDD rail and n well meet the counter's. The photodiode window stands left of both rows, beside the end of the frontend that holds the reset switch and the comparator's input pair. A p-tap guard ring surrounds the window and a second one surrounds both rows.

### Floorplan

Coordinates are in um in the pixel cell, whose origin lies at the left edge of the window ring and the bottom edge of the circuit ring. The heights of the rows include the 0.125 um of implant that the cells draw beyond their VSS rails.

| Block | x | y | Width (um) | Height (um) |
|-------|---|---|------------|-------------|
| photodiode cell (diode and PD tab) | 0.52 | 0.905 | 10.31 | 9.85 |
| window ring, outside | 0 | 0.385 | 11.35 | 10.89 |
| counter | 12.14 | 0.52 | 98.245 | 5.385 |
| frontend (flipped) | 12.14 | 5.83 | 58.94 | 5.385 |
| readport (flipped) | 71.08 | 5.83 | 12.32 | 5.385 |
| circuit ring, outside | 11.62 | 0 | 99.285 | 11.61 |
| pixel | -0.125 | -0.125 | 111.155 | 11.86 |

The two VDD rails stand 0.05 um apart, with met1, li1 and n well filling the gap. Abutted, the mcons of the two rails' contacts would be 0.14 um apart, under the 0.19 um of mcon.2. The n taps of the two rows face each other across the gap, and a tap of the upper row that half meets one of the counter's leaves a sliver of nsdm under the 0.38 um of nsdm.2. The upper row's VSS rail runs on in met1 over the empty 26.985 um beyond the readport to the end of the counter, and a met3 riser 1.25 um from that end joins it to the counter's VSS rail.

The window sits at the height where the PD tab of the photodiode cell meets the PD row of the frontend (row 0 of the flipped cell, y = 9.835), and the build fails if the window ring would then leave the height of the circuit ring.

### Window and guard rings

The diode is one square of ndiode, 9.85 um on a side, which Magic extracts as sky130_fd_pr__diode_pw2nd_05v5 with area 97.0225 and perimeter 39.4, as in the schematic. Its contacts run along its edge at a pitch of at most 0.5 um, 0.12 um inside it, under a 0.23 um li1 ring, with no cut at the corners, where li1 could not pass a cut by 0.08 um on two opposite sides. PD leaves through an li1 tab on the right side, and its mcon, met1, via1 and met2 stand 0.14 um or more outside the diode, so no metal lies over it. The anode is the substrate, so the photodiode cell names VSS with a substrate label.

Both rings have the same section:

| Part | Value |
|------|-------|
| tap (psdm), li1 and met1 width | 0.25 um |
| licon and mcon | one of each at every cut, on the ring's centre line, at most 0.7 um apart |
| ring to the blocks inside | 0.27 um |
| window ring to circuit ring | 0.27 um |

The cuts at the corners move along the bottom and top sides, to keep 0.12 um of tap beyond them (licon.7). The circuit ring is strapped in met1 to both VSS rails every 20 um or less, a met2 bridge 1 um above the bottom of the counter joins the window ring to it, and the met1 of each ring carries a VSS label. The rings stay separate loops.

Both rings, the straps, the bridge and the labels are drawn by the single call `draw_guard_rings` in draw_pixel. Without that call the pixel still builds and holds together in metal, since the VSS riser joins the rails, and only the guard ring check fails.

### Wiring

| Net | Route |
|-----|-------|
| PD | met2 straight along the frontend's row 0, from the tab to a via1 on the PD landing (1.95 um into the frontend), 3.4 um in all |
| RS, CS | met2 along rows 0 and 2, from the frontend's landing to the readport's |
| CLK_INT | stack on the counter's CLK at row 3 of counterclk, met3 riser, met4 track at y = 9.24, riser to the frontend's CLK_INT landing |
| QA_B0 to QA_B7 | mcon over the QA contact of each membit's p row (the buffer that also feeds the DRAM switch), stack, riser, met4 track, riser to the readport's Q_B0 to Q_B7 landing on row 2 |
| VDD | the shared rail |
| VSS | both rails, the met3 riser at the right end, and the rings |

pixel.tcl chooses the met4 tracks on a 0.64 um pitch. Each route takes the free track that keeps its risers shortest, and among those the highest, so the QA risers climb from the counter's p band into the upper row and the other risers stay in it. A riser keeps the met3 spacing from other nets' risers and stacks and from the counter's POUT jogs and its PIN tie. Two risers of one net are not checked against each other. With the comparator 0.67 um narrower than now, the counter's riser of Q_B4 stood 0.29 um from the stack on the readport's Q_B4 landing, and their met3 left notches under the 0.3 um of m3.2. CLK_INT keeps two free tracks on either side. Nothing is drawn above met4 or over the diode.

In `signoff extract signoff/pixel_sky130.toml pixel` (build/extracted/pixel.spice, on 98fe2c0), CLK_INT has 9.59 fF of wiring, of which 1.29 fF couples to QA_B0 along the parallel tracks, 64 aF to PD where its riser crosses the frontend's PD row, and 1.7 aF to A_B0. PD has 10.97 fF of wiring capacitance. QA_B0 couples 3.6 fF to QA_B1, and the SRAM node Q_B0 carries 2.16 fF in all.

Every port is labelled on metal in the top cell, on the port of the first instance that carries it (PD on the photodiode tab, VDD and VSS on the counter's rails). CLK_INT, Q_DUM, Q_B0 to Q_B7, A_B0 and QA_B0 to QA_B7 are labelled the same way for the benches, QA_B0 to QA_B7 on li1 over the QA column of each membit.

### Results

`signoff run signoff/pixel_sky130.toml --only drc,lvs,pex` (signoff 1.6c, on 8780684) passes drc, lvs and pex on all fourteen laid-out cells, with photodiode.area_um2 = 105.49 and pixel.area_um2 = 1318.3 (pixel.wiring_fF = 324.7, against 321.4 on 2289a1f). The guard ring check of the guard-ring branch (layout/checks/guard_ring.py) passes on build/gds/pixel.gds: the window ring holds the photodiode and no gate, the circuit ring holds all 349 gates, and both have their cuts at most 0.70 um apart with mcon to a VSS-labelled met1. With the call of draw_guard_rings deleted, the pixel still passes signoff's drc and lvs (a run with `--only lvs` on the whole configuration, pixel.area_um2 = 1190.1), and the guard ring check fails for both rings.

The counter's length sets the width. Of the 111.155 um, 98.245 um are the counter, 11.62 um the window column with its ring and the space to the circuit ring, 1.04 um the circuit ring and its clearance on the right and left, and 0.25 um the implant beyond the rings. The height is two frame rows (10.52 um), the 0.05 um split, 0.52 um of ring and clearance on either side and the implant. The upper row is 71.26 um long, so 26.985 um of it (145 um2) is empty. The diode cannot use that space, since a square of 9.85 um is taller than a row, and a rectangle with the schematic's area and perimeter is that square. The pixel_area stretch goal of 702.25 um2 is not met, and the counter alone takes 529 um2 of it.

