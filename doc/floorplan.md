# Pixel floorplan (SKY130)

The pixel is one rectangle of two device rows beside the photodiode window. The lower row is the nine-bit counter. The upper row holds the front end (reset switch, comparator, one-shot, Select gate) and the read port, mirrored so that the two rows face each other across their VDD rails and n-wells. The window stands at the left end, next to the reset switch and the comparator's input pair, so that PD runs as one short met2 wire. A p-tap guard ring surrounds the two rows, and a second one the window.

## Estimate before assembly

The estimate was made from the cell areas of the sign-off run on the front-end and read-port cells (`signoff run signoff/pixel_sky130.toml --only drc,lvs,pex`, branch frontend-layout at 98dcb0c) and the counter figures of the counter work. Every cell is drawn in the counter's frame, 5.385 um tall.

| Block | Width (um) | Area (um2) | Transistors |
|---|---|---|---|
| counter | 98.245 | 529.05 | 217 |
| comparator | 25.425 | 136.91 | 9 |
| reset | 2.71 | 14.26 | 2 |
| oneshot | 13.635 | 73.42 | 30 |
| selgate | 11.94 | 64.30 | 28 |
| readport | 12.32 | 66.34 | 38 |
| circuitry, sum | | 884.3 | 324 |
| window at 20 % of the area row | | 140.45 | |
| two rings of 0.25 um with 0.27 um clearances | | about 90 | |
| sum | | about 1115 | |

The circuitry alone is 884 um2, 26 % over the 702.25 um2 of the stretch area row (pixel_area), before the window and the rings. The row cannot be met by arrangement, and neither can our own aim of 600 um2. The counter is 60 % of the circuitry at 2.4 um2 a transistor, and the comparator is next, because its 2/2 pair and 4/1 tail are cut into fingers of the 0.84 um n band.

The blocks cannot be packed as the sum suggests either. The counter is one straight row of 98 um, and the front end and read port together are 66 um, so the upper row leaves 32 um empty. The window (the 9.85 um diode with its contact ring and its own guard ring) is taller than one row, so it takes a column of its own beside the two rows.

## As built

These figures were reported by `signoff run signoff/pixel_sky130.toml --only drc,lvs,pex` on the pixel layout at 715e31d (branch pixel-layout), and the dimensions were read from build/gds/pixel.gds.

| Part | Width x height (um) | Area (um2) |
|---|---|---|
| pixel | 111.155 x 11.86 | 1318.3 |
| lower row, counter | 98.245 x 5.385 | 529.05 |
| upper row, frontend and readport | 66.03 x 5.385 | 355.57 |
| upper row, empty | 32.2 x 5.385 | 173 |
| photodiode cell (diode 9.85 x 9.85, 97.02 um2) | 10.31 x 9.85 | 105.49 (signoff, with its implant) |
| window ring, outside | 11.35 x 10.89 | |
| circuit ring, outside | 99.285 x 11.61 | |

The pixel is 1318.3 um2 against an estimate of about 1115 um2. The difference is the empty end of the upper row (173 um2) and the window column, which is as tall as the two rows. The fill factor is 7.4 % (97.02 um2 of diode), against the 20 % that sized the window.

- The width is set by the counter (98.245 um) and the window column (11.62 um with its ring and clearances).
- The height is set by the two rows, which are 0.05 um apart at the VDD rails because the contacts of two abutted rails break the 0.19 um mcon spacing.
- Narrowing both rings from 0.34 to 0.25 um took the pixel from about 1350 to 1318.3 um2.

## Wiring

| Net | Route |
|---|---|
| PD | met2 from the diode's contact ring to the frontend's PD row, 3.4 um |
| RS, CS | met2 along the upper row, to the frontend and the readport |
| CLK_INT | met3 and met4 from the Select gate down to the counter's CLK |
| QA_B0 to QA_B7 | met3 and met4 from the li1 column of each membit's QA junction (the buffer that also feeds its DRAM switch) up to the readport |
| VDD, VSS | rails of both rows, the rings strapped to VSS in met1, and a met3 riser at the right end joining the VSS rails of the two rows |

No metal is drawn over the window. The extracted netlist keeps the probe names CLK_INT, Q_DUM, Q_B0 to Q_B7, A_B0 and QA_B0 to QA_B7. In `signoff extract` of the pixel at layout commit 98fe2c0, QA_B0 couples 1.29 fF to CLK_INT and 3.6 fF to QA_B1 along their met4 tracks; both are driven nodes, and the SRAM node Q_B0 carries 2.16 fF in all.

## Towards a smaller pixel

Folding the counter into two rows of about 59 and 52 um (the clock buffer, Dum and B0 to B3, then B4 to B7 with the read port) under a third row for the front end would remove the empty end of the upper row, but the window column would then be three rows tall, so the estimate is about 1220 um2. The stretch row needs cells at about half the present area a transistor, which means the counter cells drawn at logic density with the routing channel shared between mirrored rows.
