.subckt hawcol_pixel col sel prst vpix diode vss
* select switch
* minimum width for the smallest junction on the column, l 0.5 um to hold leakage at 125 C.
* pixels are drawn in mirrored pairs that share one column drain (0.42 by 0.28 um between the two
* gates), so each select carries half of its area and perimeter, which halves the column leakage.
* the source shares one diffusion with the reset drain on the diode node in the same way.
xsel col sel diode vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
* reset switch, also the anti-blooming drain of an overexposed diode with prst at v_ab.
* low threshold, so that it takes the overflow current with the diode about 0.1 V higher than a
* standard device would, where the select with its gate at 0 V leaks up to ten times less from the
* column. minimum width, since a wider lvt device clamps little better (1.1 to 1.4 times the current
* at twice the width), l 0.5 um to hold its leakage to vpix low at 125 C
xrst diode prst vpix vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0588 as=0.1218 pd=0.70 ps=1.42
.ends
