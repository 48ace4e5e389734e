# The probefabric template

Generated from `probefabric/template.py` by `make lib`; do not edit. Heights are from the row's bottom (VGND) edge.

| figure | value | from |
|---|---|---|
| row height | 2.38 um = 7 tracks of 0.34 um | template |
| site | probefabric_site, 0.46 um wide (also the poly pitch) | template |
| stick grid | columns 0.23 um, levels 0.17 um | template |
| met1 rails | VGND and VPWR, 0.48 um wide, centred on the row edges; li1 rail 0.17 um under each, one mcon per site | template |
| pins | on li1; x on the 0.46 um li1 grid (offset 0.23), y on the 0.34 um track grid (offset 0.17) | template |
| n-well | from y = 1.06 um to the top edge, full cell width | diff/tap.8, diff/tap.9 |
| nsdm / psdm | nsdm below y = 1.06 um, psdm above; tap cell: nsdm 0-0.38, psdm 0.38-1.44, nsdm 1.44-2.0, psdm 2.0-2.38 um | nsdm.1/2, psdm.1/2 |
| lvtn | y = 0.0-1.06 um in every cell | lvtn.4b |
| areaid.standardc, prBoundary | the whole cell | template |
| n diffusion | from y = 0.3 um up, W 0.42-0.42 um per finger | diff/tap.9 |
| p diffusion | down from y = 2.08 um, W 0.42-0.74 um per finger | diff/tap.8, licon.9, licon.14 |
| gate contact row | y = 1.02 um | licon.9, licon.14 |
| devices | sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8 (configuration pull-ups sky130_fd_pr__pfet_01v8_hvt); L = 0.15 um, W >= 0.42 um | kit model bins |
| p-tap / n-tap (tap_1) | y = 0.505-0.93 um / 1.565-1.875 um | licon.7, diff/tap.11 |
| tap spacing | tap_1 at most every 28 um in a row (tapcell -distance 14, checkerboard): every diffusion within 14 um of a tap | LU.2/LU.3: 15 um |

It does not abut sky130_fd_sc_hd (2.72 um rows, site unithd).
