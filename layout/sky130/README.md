# SKY130 counter cell layouts

The five counter cells (counterclk, membit, dumbit, graybit and bitslice) are drawn by Magic Tcl from the schematics in cells/sky130 and the device sizes in params.tcl. Nothing is placed by hand. Each transistor is made by the PDK's device generator (`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, one finger, no guard ring), and the layout reads its devices, nets and port order from the schematic and the role of each device from its template, so a new sizing needs only a rebuild.

## Cell template

Every cell uses one vertical frame, so that cells abut with their rails, wells and tracks aligned:

- a VSS rail on a p-tap strip at the bottom,
- the nfet row, with diffusions aligned at their top edge and gate contacts above them,
- a routing channel of horizontal met2 tracks,
- the pfet row, with diffusions aligned at their bottom edge and gate contacts below them,
- a VDD rail on an n-tap strip at the top, inside an nwell that covers the whole pfet row.

Every device is within a few microns of its tap strip, well inside the 15 um tap distance. The MOS capacitor XC1 of membit is an ordinary pfet in the pfet row, so its well is at VDD. The frame height follows the widest nfet, the widest pfet and the number of tracks that the busiest cell needs, which is 12 with the present netlists.

## Placement and wiring

Devices are placed in schematic order. An nfet is paired with the pfet that has the same gate (then with one that shares a source or drain), the two gates are aligned and the sources and drains are ordered so that supplies and common nets face each other. Source, drain and gate are each brought out as a vertical met1 stub. Stubs on VSS and VDD run to the rails, and every other stub runs into the channel and ends on its net's track with a via1. Source and drain stubs are set off from the gate pad by the met1 space, which fixes the horizontal pitch of a device for any length.

Each net of a cell has its own track. An nfet stub and a pfet stub of different nets can only share an x where the nfet's track lies lower, and the placer moves a device to the right until that holds for every pin. Stubs of one net that end closer than the met1 space are joined over their track. Adjacent diffusions are kept 0.64 um apart, so that implants of unequal devices clear psdm.1 and nsdm.1.

## Hierarchy

dumbit places a membit, graybit places its ladder devices to the left of a membit, and bitslice places counterclk, dumbit and graybit in that order. Nets that cross a cell edge use fixed tracks, which the per-cell files declare, and the cells connect by abutment.

| Slot | membit | counterclk | graybit ladder |
|------|--------|------------|----------------|
| 0 | HOLDB, both edges | HOLDB, right | HOLDB, both edges |
| 1 | HOLD, both edges | HOLD, right | HOLD, both edges |
| 2 | WRITE, both edges | WRITE, right | WRITE, both edges |
| 3 | CLR, both edges | | CLR, both edges |
| 4 | A, right | | APREVB, left |
| 5 | AB, right | | APREV, left |
| 6 | COND, left | | COND, right |

A subcell port that the parent ties to a supply (COND of the membit in dumbit, PIN of graybit in bitslice) is joined to the rail by a met3 strap with stacked vias. Every port is labelled on metal in the top cell, on its track or rail, or on a patch over the subcell's label, and is made a port in the order of the `.subckt` line. VDD and VSS are one rail each, continuous across abutted cells.

## Rebuilding

From the project root:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sky130/build.tcl
signoff run signoff/pixel_sky130.toml --only drc,lvs,pex
```

The build writes build/gds/CELL.gds with the top cell named after the cell and the generated devices kept as subcells. It takes about 1 s and exits 1 on any error, for example a device without a role, a body not on its rail, or a net named in a floorplan file that the schematic lacks. lib.tcl holds the rules, placer and router, and the per-cell files hold only the fixed tracks.

## Results

With the sizes of params.tcl, all five cells pass drc, lvs and pex in signoff.

| Cell | Area (um2) |
|------|------------|
| counterclk | 157.19 |
| membit | 167.71 |
| dumbit | 167.71 |
| graybit | 231.25 |
| bitslice | 556.16 |

The same build was run on sets of sizes at the limits (every width 4 um, every length 1 um, both together, the capacitor at 3 um by 3 um) and on ten random sets within them, with schematics of the same sizes. All fourteen passed drc, lvs and pex.
