# cotally

cotally sizes a pulse-frequency spiking pixel with an in-pixel 8-bit Gray counter memory, on SKY130 at 1.8 V and on IHP SG13G2 at 1.2 V. The design equations are code, characterised by short ngspice runs at each corner. Hdl21 generators emit the sized netlists (Jinja2 templates emit the same circuits where the Hdl21 venv cannot be built), a closing loop checks the sizes against ngspice, and Magic Tcl draws the SKY130 layouts from the sizing record.

## Two commands

On a fresh machine with the PDKs under `PDK_ROOT` (default `/opt/pdk`):

```
make size    # sizes both kits: sizing/KIT.toml, cells/KIT/*.spice, layout/sky130/params.tcl
make test    # emits the netlists, draws the layouts, runs pytest and both sign-off runs
```

Both set up what they need first (`make setup` builds `.venv` for cotally and `.venv-hdl21` for hdl21, sky130-hdl21 and ihp-hdl21 7.0.0, all three served by PyPI). `.ci/run` calls `make test`.

## Sign-off

The project needs the `signoff` command, which judges every cell for DRC, LVS and extraction and runs the benches under `benches/` over corners. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, with its reason. The configurations are `signoff/pixel_sky130.toml` and `signoff/pixel_sg13g2.toml`. SG13G2 has no layout yet, so its rows are held on the schematic.

## Cells

| Cell | Contents |
|---|---|
| counterclk | makes HOLD (with HOLDB) and WRITE from Clk; WRITE rises only after HOLD has risen and HOLD falls only after WRITE has fallen |
| membit | SRAM pair with clear, buffer, DRAM transmission gate, PMOS MOS capacitor on A, A inverter, write stack |
| dumbit | membit whose toggle condition is tied high (Dum toggles on every pulse) |
| graybit | membit with its ladder stage: PIN passes to COND when APREV is set and on to POUT when it is clear |
| bitslice | counterclk, Dum and B0, with Q and A of both bits as ports |

The toggle equations, with the B7 condition that wraps at 256, are in `cotally/gray.py`.

## Layout

```
make layout   # build/gds/*.gds from layout/sky130/*.tcl and params.tcl
```

See `layout/sky130/README.md`.
