.subckt hawcol_core vdda vss pd vref col out amp_rst trim0 trim1 trim2 trim3 trim4
xota vdda vss vref col out vbp vbn trima trimb hawcol_ota
xbias vdda vss pd vbp vbn hawcol_bias
xdac vdda vss pd vbp trim0 trim1 trim2 trim3 trim4 trima trimb hawcol_trimdac

* feedback capacitor
* 20.0 fF at tt
xfeedback col out sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

* reset t-switch
* about 1.5 kohm each at slow_cold, a pole far above the follower's crossover
xresetcol col amp_rst middle vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xresetout middle amp_rst out vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* holds the middle at vref, so the open switch sees no voltage across it
xresetmid middle resetb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half of xresetcol, takes back its channel charge
xdummy col resetb col vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset complement
* non-minimum length, low leakage in power-down
xresetinvp resetb amp_rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xresetinvn resetb amp_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
