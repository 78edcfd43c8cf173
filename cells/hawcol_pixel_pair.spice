.subckt hawcol_pixel_pair col sel0 sel1 prst0 prst1 vpix diode0 diode1 vss
* junctions as drawn in layout/hawcol_pixel_pair.py, one 0.42 um wide diffusion with areas in um2 and
* perimeters in um, the gate edge included as the kit model counts it. the col drain (0.42 by 0.28 um) and
* each diode diffusion (0.42 by 0.60 um) are split evenly between the two devices on them, and each vpix
* source (0.42 by 0.29 um) belongs to its reset alone

* select switches
* minimum width for the smallest junction on the column, l 0.5 um to hold leakage at 125 C
xsel0 col sel0 diode0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0588 as=0.126 pd=0.70 ps=1.02
xsel1 col sel1 diode1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0588 as=0.126 pd=0.70 ps=1.02

* reset switches, also the anti-blooming drain of an overexposed diode with prst at v_ab
* low threshold, so that it takes the overflow current with the diode about 0.1 V higher than a standard
* device would, where the select with its gate at 0 V leaks up to ten times less from the column. minimum
* width, since a wider lvt device clamps little better (1.1 to 1.4 times the current at twice the width),
* l 0.5 um to hold its leakage to vpix low at 125 C
xrst0 diode0 prst0 vpix vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.126 as=0.1218 pd=1.02 ps=1.42
xrst1 diode1 prst1 vpix vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.126 as=0.1218 pd=1.02 ps=1.42
.ends
