.subckt hawcol_trimdac vdda vss pd vbp search trim0 trim1 trim2 trim3 trim4 trima trimb
* bit complements
* non-minimum length, low leakage at fast_hot
xinvp0 inverse0 trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn0 inverse0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 inverse1 trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1 inverse1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 inverse2 trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 inverse2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 inverse3 trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3 inverse3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp4 inverse4 trim4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn4 inverse4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0, 1 unit
* unit about 0.78 uA at tt, a 2.0 mV step at slow_cold on the pair's gm of 0.58 mS
xunit0_0 cell0 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
* steering, wide enough to keep the units saturated
xsteera0 trima inverse0 cell0 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteerb0 trimb trim0 cell0 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units
xunit1_0 cell1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit1_1 cell1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xsteera1 trima inverse1 cell1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteerb1 trimb trim1 cell1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units
xunit2_0 cell2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit2_1 cell2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit2_2 cell2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit2_3 cell2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xsteera2 trima inverse2 cell2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteerb2 trimb trim2 cell2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3, 8 units
xunit3_0 cell3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit3_1 cell3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit3_2 cell3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit3_3 cell3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit3_4 cell3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit3_5 cell3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit3_6 cell3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit3_7 cell3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
* steering 3 um, 6 um for bit 4: widened by half when the units' current grew from about 0.46 to 0.78 uA,
* after the first sizing found that narrow switches here pushed the units into triode (trim_dac.md)
xsteera3 trima inverse3 cell3 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsteerb3 trimb trim3 cell3 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bit 4, 16 units
xunit4_0 cell4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit4_1 cell4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit4_2 cell4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit4_3 cell4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit4_4 cell4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit4_5 cell4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit4_6 cell4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit4_7 cell4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit4_8 cell4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit4_9 cell4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit4_10 cell4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit4_11 cell4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit4_12 cell4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit4_13 cell4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit4_14 cell4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xunit4_15 cell4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xsteera4 trima inverse4 cell4 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsteerb4 trimb trim4 cell4 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* fixed unit
* on trimb, so code 16 is zero trim
xunitfixed cellfixed vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xsteerfixed trimb vss cellfixed vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* quarter-step cell, on while the search runs
* a code moves one unit from trimb to trima, two units of difference, so half a unit on one side is a
* quarter step. two unit devices in series carry half a unit and follow any change of the unit's w and l
xquarter0 quartermid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
xquarter1 cellquarter vbp quartermid vdda sky130_fd_pr__pfet_01v8 w=2.8 l=4.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
* to trimb while search is high, which raises out; to vss otherwise, so the cell keeps its current and
* its node never floats. the size of the unit's own steering switches
xsteerquarter trimb searchinverse cellquarter vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdumpquarter vss search cellquarter vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* search complement, as the bit complements
xinvpsearch searchinverse search vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvnsearch searchinverse search vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamp
* the dac's own, so its units stop even if vbp is left floating
xpdinvp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
