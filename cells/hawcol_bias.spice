.subckt hawcol_bias vdda vss pd vbp vbn
* beta multiplier
* eight 10 um reference units of every vbp mirror, 111 uA at tt
* eight units of current, which cuts the noise that each mirror copies by eight in power:
* with the tail at eight units the bias carried 12% of Q_cds at tt and 15% at fast_hot at four
xmirrorn vbn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmirrorp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* weak inversion, so the current follows the pair's gm over temperature
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
* eight times the diode, which lowers the multiplier's loop gain and so the gain it gives its own noise
xwide1 vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
xwide2 vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
xwide3 vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
xwide4 vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
* two of about 1.75 kohm in parallel, which set 111 uA at tt with the eightfold ratio
xdegen degen vss vss sky130_fd_pr__res_high_po_1p41 l=6.4
xdegen2 degen vss vss sky130_fd_pr__res_high_po_1p41 l=6.4

* start-up
* weak pull-up, 0.5 uA once running, off in power-down
xkickup kick pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt, so vbn turns it on at slow_cold
xkickdown kick vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pulls vbp down while no current flows
xkick vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
* non-minimum length, low leakage at fast_hot
xpdinvp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclampp vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclampn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclampk kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
