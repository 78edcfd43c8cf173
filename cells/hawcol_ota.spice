.subckt hawcol_ota vdda vss inp inn out vbp vbn trima trimb
* vbn is not used here: every current comes from vbp

* tail
* five 10 um reference units, 68 uA at tt, 0.30 V drain headroom at slow_cold
* kept low because the bias noise it carries onto the column grows faster with current than the pair's gm
xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* input pair
* lvt for headroom at 0.5 V input, gm 0.42 mS at tt
* 38 um2 of gate keeps the pair's share of C_col small, so the tail's noise couples weakly into col
* body on vdda raises the threshold, so the pair stays saturated at fast_hot
xinn trimb inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=0.8 ad=13.92 as=13.92 pd=96.58 ps=96.58
xinp trima inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=0.8 ad=13.92 as=13.92 pd=96.58 ps=96.58

* mirror load
* lvt for its low 1/f noise and for gate voltage, so the loads run at 0.20 V overdrive at tt
* and their gm stays under the pair's; 0.15 V of margin left across the pair at fast_hot
xloadd trimb trimb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloado trima trimb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* second stage
* wide for a vdsat of 0.13 V at fast_hot, for gain with out low in a charge-transfer read
* l 2.5 for gain, short enough that its gate leaves the follower 60 deg of margin
* its gate sits 0.14 V below the loads' at fast_hot, a systematic offset of -6 mV there
xdrive out trima vss vss sky130_fd_pr__nfet_01v8 w=324 l=2.5 ad=93.96 as=93.96 pd=648.58 ps=648.58
* 90 uA at tt; l 2 for gain with out at 1.3 V and 1.62 V
xsource out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58

* miller compensation
* about 2.1 kohm, 3.6 times 1/gm2 at tt, which puts the zero in the left half plane near 35 MHz
xnull trima zero vss sky130_fd_pr__res_high_po_1p41 l=8
* 3.0 pF at tt, 17 MHz gain-bandwidth at slow_cold
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
.ends
