# cotally

cotally sizes a pulse-frequency spiking pixel with an in-pixel 8-bit Gray counter memory, on SKY130 at 1.8 V and on IHP SG13G2 at 1.2 V. The design equations are code, characterised by short ngspice runs at each corner. Hdl21 generators emit the sized netlists (Jinja2 templates emit the same circuits where the Hdl21 venv cannot be built), a closing loop checks the sizes against ngspice, and Magic Tcl draws the SKY130 layouts from the sizing record.

## Two commands

On a fresh machine with the PDKs under `PDK_ROOT` (default `/opt/pdk`):

```
make size    # sizes both kits: sizing/KIT.toml, cells/KIT/*.spice, layout/sky130/params.tcl
make test    # emits the netlists, draws the layouts, runs pytest and both sign-off runs
```

Both set up what they need first (`make setup` builds `.venv` for cotally and `.venv-hdl21` for hdl21, sky130-hdl21 and ihp-hdl21 7.0.0, all three served by PyPI). `.ci/run` calls `make test`.

The sizing closes on netlists that carry what the layout adds: the drain and source junctions of every SKY130 device (SG13G2's models derive their own from the width and the finger count `ng` that its lines carry), and a wiring allowance on every named net from the `[wiring]` table of the sizing record. `cotally wiring --kit KIT` fills that table from signoff's extraction of each laid-out cell (after `make layout`, with the layout committed), and a kit with no layout borrows the other kit's allowance, scaled by the square root of the cells' area ratio. A change of sizes is therefore followed by `make layout`, `cotally wiring` on both kits (SKY130 first) and `make size` again, at most twice.

For this release both kits were sized at once on eight cores, after the read port moved to the buffered copies QA_B0 to QA_B7 and `cotally wiring` had read the new layout: SKY130 with `cotally size --kit sky130 --workers 3` (12 minutes, 575 ngspice runs) and SG13G2 with `--workers 5` (22 minutes, 1234 ngspice runs), 2026-12-22. For each kit `make size` sizes the counter cells, checks that WRITE lies inside HOLD on the nine-bit counter, then sizes the front end: an equation step from short characterisation runs, the comparator study (three candidates through the same loop bench at every corner), and the closing against the whole loop at seven photocurrents and three corners. It also sizes the read port from an equation for one column of the 4x4 tile. It prints one line per step and ends with a table of every target against its equation and simulated value. A target that is missed but still inside the specification's limit is marked MISSED in the table and recorded as such. A simulated figure outside a limit of the specification is still written to the record with its best value and listed under `outside_limit`, and the run then exits non-zero, so that the row can be carried to sign-off as unmet.

## Sign-off

The project needs the `signoff` command, which judges every cell for DRC, LVS and extraction and runs the benches under `benches/` over corners (hold, toggle, countclk, countwrap, clocking, clkwidth, power, linearity and trip; reset and togglewidth are run by the tests and by `make size`). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, with its reason. The configurations are `signoff/pixel_sky130.toml` and `signoff/pixel_sg13g2.toml`. The SKY130 pixel is laid out, so its rows are judged on the extracted netlist. The pixel count bench is run by hand (`pixelcount`, see `doc/pixel.md`), because its nine runs take over an hour on two cores. SG13G2 has no layout yet, so its rows are held on the schematic, the front-end loop on the frontend cell alone. After both runs, `make test` runs `cotally compare --kit sky130`, which fails when the toggle width, the Clk width, the dead time or the nonlinearity of the extracted pixel differs from the sizing record's parasitic-aware figure by more than 15 % and by more than 20 ps, 0.3 ns or 0.3 points. SG13G2 has no comparison yet, because it has no layout.

`make check-guard-ring` runs our own guard ring check (`layout/checks/guard_ring.py`, KLayout Python under `$PYTHON_EXE`) on the SKY130 pixel, because signoff judges no guard ring.

## Cells

| Cell | Contents |
|---|---|
| counterclk | makes HOLD (with HOLDB) and WRITE from Clk; WRITE rises only after HOLD has risen and HOLD falls only after WRITE has fallen |
| membit | SRAM pair with clear, buffer, DRAM transmission gate, PMOS MOS capacitor on A, A inverter, write stack |
| dumbit | membit whose toggle condition is tied high (Dum toggles on every pulse) |
| graybit | membit with its ladder stage: PIN passes to COND when APREV is set and on to POUT when it is clear |
| bitslice | counterclk, Dum and B0, with Q and A of both bits as ports |
| counter | counterclk, Dum and the graybits B0 to B7 on the prefix ladder, B7 with APREV tied high and APREVB low; Q of every bit, A_DUM and A_B0 are ports |
| comparator | NMOS pair on a tail from VBN with a PMOS mirror, then a PMOS common source whose trip point is the mirror's own level; GR low turns the tail off and holds the first stage's output high |
| oneshot | set-reset latch set by a rising CMP and cleared by its own Clk through a three-stage chain, re-armed only after CMP has been low; drives the reset switch |
| reset | MR, on for the Clk pulse, and MG, on while GR is low |
| selgate | Select = RS AND CS, taken into a latch that is open only while Clk and its delayed copy are low; the delayed Clk reaches CLK_INT only when the latched Select is low |
| frontend | comparator, oneshot, reset and selgate, with PD, VREF, VBN, GR, RS, CS, CLK and CLK_INT |
| photodiode | the kit's n+ diode (pw2nd_05v5 on SKY130, dantenna on SG13G2), sized from 20 % of the pixel area row less a 1 um ring |
| biasref | the diode-connected copy of the comparator tail that the benches feed with the bias current |
| readport | Select from RS and CS, and eight tri-state inverters that drive NOT Q onto D0 to D7 while Select is high |
| pixel | frontend, counter, readport and photodiode; CLK_INT, Q_DUM, Q_B0 to Q_B7 and A_B0 keep their names for the benches |

`cells/KIT/operating.spice`, written with the netlists, holds VREF, the bias current and the charge that one ramp takes from the sense node, which the benches read.

The toggle equations, with the B7 condition that wraps at 256, are in `cotally/gray.py`. The counter's bench decks (togglewidth, countclk, countwrap, clocking) are written by `python -m cotally.decks`, and `cotally.measure.count` compares their samples with the model. See `doc/counter.md`.

## Layout

```
make layout   # build/gds/*.gds from layout/sky130/*.tcl and params.tcl
```

See `layout/sky130/README.md`, `doc/floorplan.md` and `doc/pixel.md`.
