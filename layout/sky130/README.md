# SKY130 counter cell layouts

The six counter cells (counterclk, membit, dumbit, graybit, bitslice and counter) are drawn by Magic Tcl from the schematics in cells/sky130 and the device sizes in params.tcl. The devices are drawn directly in diffusion, poly and contacts, in two mirrored rows that share diffusion between series devices, and they are wired in li1, met1 and met2 through a channel between the rows. The layout reads its devices, nets and port order from the schematic and the role of each device from its template, so a new sizing needs only a rebuild, as long as every finger still fits its band.

## Frame

Every cell has the same vertical frame, so that cells abut with their rails, bands, well and channel rows aligned. From the bottom:

| Part | Height (um) | Contents |
|------|-------------|----------|
| below the n band | 0.14 | VSS rail (0.31 um of met1 over li1, under the band), p taps at the cell bottom |
| n band | 0.84 | nfet fingers, hanging from the top of the band |
| channel | 3.115 | seven routing rows on a 0.42 um pitch |
| p band | 0.905 | pfet fingers, standing on the bottom of the band, in the nwell |
| above the p band | 1.16 | n taps inside the well, VDD rail at the top |

The cell is 6.16 um tall. The bands are set by the widest fingers, sram_n and cap_p, and are fixed in rules.tcl. A role whose finger no longer fits its band stops the build with a message that names the role, and so does a role whose fingers do not add up to its width within 0.5 %. The pfets of 1.68 um in counterclk are drawn as two fingers.

The channel rows carry met1 for the nets of a cell. Four rows also carry a met2 line that runs through every cell for a net shared by all bits:

| Row | met2 shared line | Edge nets |
|-----|------------------|-----------|
| 0 | WRITE | |
| 1 | | PIN (met2) |
| 2 | HOLDB | COND (met1) |
| 3 | CLR | AB, APREVB (met1) |
| 4 | HOLD | |
| 5 | | POUT over the membit (met2) |
| 6 | | A, APREV (met1) |

## Rows and routing

Each per-cell file gives its n row and p row as chains of nets and devices (`row membit n {QB xn2 VSS xn1 Q ...}`), so that series devices share their junction. A net named at two junctions of a chain, a port, or a net that reaches a gate is contacted; a junction between two series devices and nothing else is not. A device named twice is drawn as two fingers. `align` puts an nfet and a pfet (or two junctions) at one x, and gates of one net then share their poly. A net written with `+` widens its junction by 0.13 um, and `@X` sets the least x of a chain.

Junctions are 0.28 um wide whether contacted or not, so that a gate pad always clears the poly of the next gate. Where the finger width steps, the junction grows by 0.05 um for poly.7. Each contacted junction off the rails has an li1 stub into the channel, up to the row of its net, and each gate runs in poly to a contact on the row of its net. A gate pad moves up to 0.2 um off its gate to clear a stub of its own row, a column through the channel first. A net whose only pin is a column through the channel (QA) needs no row.

Every net of the channel gets one row. Shared lines and edge nets have theirs fixed, and a search places the other nets, checking the li1, poly, met1 and met2 shapes of each against those already placed. Shapes of one net that face each other are joined by a filler. `apart` keeps two nets two rows apart wherever they run side by side.

## Hierarchy

graybit places its ladder left of a membit, and dumbit places a membit alone. bitslice and counter place their instances left to right in schematic order. Where two instances bring different nets to one slot (a layer and a row) of their common edge, a joint is drawn between them:

- slots with one net on both sides pass straight,
- two met1 rows that swap nets cross, the upper one dropping in li1 under the lower one (Dum to B0),
- an edge net that the parent ties to a rail runs in met1 along the joint to that rail (COND of dumbit, APREV and APREVB of B7),
- every other slot ends at the joint.

A met2 port tied to a rail (PIN of B0) is tied over met3 with stacked vias. POUT crosses the membit of its own bit in met2 on row 5 and moves to row 1 through met3 just before the right edge, where the next graybit takes it as PIN. Every port is labelled on metal in the top cell, on a pin of its net or on a patch over the subcell's label, and is made a port in the order of the `.subckt` line.

Every nfet is within 5.4 um of a p tap of its own cell and every pfet within 8.5 um of an n tap, well inside the 15 um tap distance (measured on the GDS of counterclk, membit and graybit). The MOS capacitor of membit is an ordinary pfet in the p band, so its well is at VDD.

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
| build.tcl | the build, which exits 1 on any error |

## Rebuilding

From the project root:

```
make layout
signoff run signoff/pixel_sky130.toml --only drc,lvs,pex
```

The build writes build/gds/CELL.gds with the top cell named after the cell, in under a second. It fails with a message for a finger that does not fit, a device missing from the rows, a device between the wrong nets, or a channel that the search cannot route.

## Results

These figures were reported by `signoff run signoff/pixel_sky130.toml --only drc,lvs,pex` (signoff 1.6c) on the present params.tcl. All six cells pass drc, lvs and pex.

| Cell | Transistors | Area (um2) |
|------|-------------|------------|
| counterclk | 20 | 65.55 |
| membit | 16 | 48.02 |
| dumbit | 16 | 51.16 |
| graybit | 22 | 71.34 |
| bitslice | 58 | 198.42 |
| counter | 212 | 701.70 |

The counter takes 3.3 um2 a transistor, against 9.6 um2 for the single-row cells that came before. The 400 um2 target is not met. Half of the height is the channel, because each net takes a whole row and a stub cannot run beside a gate pad in the next column, so a cell needs seven rows. The ladder puts its pfets beside its nfets rather than above them for the same reason, which makes the graybit 3.8 um wider than its membit, and the 0.905 um capacitor band and the 0.84 um nfet band are set by one device each.

The DRAM node of B0 in the extracted bitslice (`signoff extract signoff/pixel_sky130.toml bitslice`) has 2.8 fF of wiring capacitance, against 7.4 fF in the single-row cells, and its coupling to Q, HOLD and X fell from 0.70, 0.66 and 0.72 fF to 0.29, 0.14 and 0.01 fF.
