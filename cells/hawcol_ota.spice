.subckt hawcol_ota vdda vss inp inn out vbp vbn trima trimb
* vbn is not used here: every current comes from vbp

* tail
* 8 reference units, 106 uA at tt, 0.27 V drain headroom at slow_cold
xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* input pair
* lvt for headroom at 0.5 V input, gm 0.52 mS at slow_cold
* body on vdda raises the threshold, so the pair stays saturated at fast_hot
xinn trimb inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=90 l=1.5 ad=26.1 as=26.1 pd=180.58 ps=180.58
xinp trima inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=90 l=1.5 ad=26.1 as=26.1 pd=180.58 ps=180.58

* mirror load
* wide for a low gate voltage under the pair's drains
xloadd trimb trimb vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xloado trima trimb vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* second stage
* 2.27 times the load, matches the load current density with the dac at mid code
xdrive out trima vss vss sky130_fd_pr__nfet_01v8 w=68 l=1 ad=19.72 as=19.72 pd=136.58 ps=136.58
* 12 reference units, 162 uA at tt, saturated at 1.3 V out and 1.62 V
xsource out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* miller compensation
* about 740 ohm, zero near the output pole
xnull trima zero vss sky130_fd_pr__res_high_po_1p41 l=2
* 3.0 pF at tt, 21 MHz gain-bandwidth at slow_cold
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
.ends
