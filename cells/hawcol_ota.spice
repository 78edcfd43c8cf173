.subckt hawcol_ota vdda vss inp inn out vbp vbn trima trimb
* vbn is not used here: every current comes from vbp

* tail
* eight 10 um reference units, 109 uA at tt, 0.56 V across it at tt
* the white part of Q_cds goes as 1/Cc at a fixed gain-bandwidth, so gm1 and Cc rise together
xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* input pair
* lvt for headroom at 0.5 V input, gm 0.58 mS at tt
* 38 um2 of gate keeps the pair's share of C_col small; 64/0.8 lowered its 1/f noise but raised
* C_col by 19 fF and left Q_cds where it was
* body on vdda raises the threshold, so the pair stays saturated at fast_hot
xinn trimb inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=0.8 ad=13.92 as=13.92 pd=96.58 ps=96.58
xinp trima inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=0.8 ad=13.92 as=13.92 pd=96.58 ps=96.58

* mirror load
* lvt for its low 1/f noise. wide, near weak inversion (vdsat 0.10 V at tt), so that their gate stays
* low although each drops 0.09 V across its source resistor
xloadd trimb trimb degend vss sky130_fd_pr__nfet_01v8_lvt w=76 l=2 ad=22.04 as=22.04 pd=152.58 ps=152.58
* about 1.4 kohm, gm R 1.3 at tt: the two loads with their resistors carry about a quarter of the
* integrator's noise power at tt (CI run at 606118f), 44% undegenerated
xdegend degend vss vss sky130_fd_pr__res_high_po_1p41 l=5
xloado trima trimb degeno vss sky130_fd_pr__nfet_01v8_lvt w=76 l=2 ad=22.04 as=22.04 pd=152.58 ps=152.58
xdegeno degeno vss vss sky130_fd_pr__res_high_po_1p41 l=5

* second stage
* wide for a vdsat of 0.13 V at fast_hot, for gain with out low in a charge-transfer read
* l 2.5 for gain, short enough that its gate leaves the follower 60 deg of margin
* its gate sits below the loads' at fast_hot, a systematic offset of -5.7 mV there on the extracted core
xdrive out trima vss vss sky130_fd_pr__nfet_01v8 w=324 l=2.5 ad=93.96 as=93.96 pd=648.58 ps=648.58
* 90 uA at tt; l 2 for gain with out at 1.3 V and 1.62 V
xsource out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58

* miller compensation
* about 1.7 kohm, so that with 4.0 pF the left-half-plane zero stays near 35 MHz as it was with 3 pF;
* at l 8 um the zero fell to 24 MHz, the follower settled 0.1 us slower and the model's reset noise read 18% low
xnull trima zero vss sky130_fd_pr__res_high_po_1p41 l=6.5
* 4.0 pF at tt, raised with gm1; at 4.4 pF a charge frozen at the release settled with 178 ns rather
* than 140 ns and left 3.3 mV of it in the value at slow_cold on the extracted core
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
.ends
