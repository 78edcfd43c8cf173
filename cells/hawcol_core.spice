.subckt hawcol_core vdda vss pd vref col out amp_rst search trim0 trim1 trim2 trim3 trim4
xota vdda vss vref col out vbp vbn trima trimb hawcol_ota
xbias vdda vss pd vbp vbn hawcol_bias
xdac vdda vss pd vbp search trim0 trim1 trim2 trim3 trim4 trima trimb hawcol_trimdac

* feedback capacitor
* 19.85 fF at tt, and the drawn col and out wiring adds 0.1 fF in parallel
xfeedback col out sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0

* reset t-switch
* about 1.5 kohm each at slow_cold, a pole far above the follower's crossover
xresetcol col reset_col middle vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xresetout middle reset_out out vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* holds the middle at vref, so the open switch sees no voltage across it
xresetmid middle reset_clamp vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* takes back the channel charge that xresetcol leaves on col
* 0.485 um centres the pedestal of the extracted core at tt, slow_cold and fast_hot
xdummy col reset_clamp col vss sky130_fd_pr__nfet_01v8 w=0.485 l=0.15 ad=0.1407 as=0.1407 pd=1.55 ps=1.55

* reset phases
* one local chain orders the edges whatever the edge of amp_rst. at the release the column-side
* switch opens first, then the clamp and the dummy close, and the output-side switch opens last,
* so the middle node is refilled from out and vref and never from the column.
* l 0.35 um holds the leakage in power-down
xphase1p reset_n amp_rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphase1n reset_n amp_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase2p reset_col reset_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphase2n reset_col reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase3p reset_clamp reset_col vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphase3n reset_clamp reset_col vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase4p reset_out reset_clamp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphase4n reset_out reset_clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
