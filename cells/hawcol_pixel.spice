.subckt hawcol_pixel col sel prst vpix diode vss
* select switch
* minimum width for the smallest junction on the column, l 0.5 um to hold leakage at 125 C.
* pixels are drawn in mirrored pairs that share one column drain (0.42 by 0.28 um between the two
* gates), so each select carries half of its area and perimeter, which halves the column leakage.
* the source shares one diffusion with the reset drain on the diode node in the same way.
xsel col sel diode vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
* reset switch
* minimum width, l 0.5 um to hold the diode's leakage to vpix low at 125 C
xrst diode prst vpix vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0588 as=0.1218 pd=0.70 ps=1.42
.ends
