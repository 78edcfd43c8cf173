.subckt hawcol_pixel col sel prst vpix diode vss
* select switch
* minimum width for the smallest junction on the column, l 0.5 um to hold leakage at 125 C
xsel col sel diode vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset switch
* minimum width, l 0.5 um to hold the diode's leakage to vpix low at 125 C
xrst diode prst vpix vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
