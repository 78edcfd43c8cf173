.subckt hawcol_comp vdda vss clk swap inp inn q

* matched sources
* inn is fed through vref's 1 kOhm onto xload, and inp through xseries onto xloadmatched, so the tail's
* common kick moves both inputs alike; with inp on out alone the follower answered it with its own ringing
* and left 0.55 mV at fast_hot that the exchange does not cancel (doc/notes/calibration_residual.md)
* 0.25 pF each: 0.5 pF cost the follower 5 deg of margin through xseries, 0.25 pF costs 2.7 deg
xload inn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* 3.24 um at 230 Ohm/um and 255 Ohm of ends make 1 kOhm at tt, as vref's source
xseries inp inpmatched vss sky130_fd_pr__res_high_po_1p41 l=3.24
xloadmatched inpmatched vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* swap inverter
* l 0.3 um, 1000x less leakage than 0.15 um at fast_hot
xswapp swapb swap vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswapn swapb swap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* exchange switches
* 2 um, small beside the 10 kOhm isolation
xdirectpositive inpmatched swapb positive vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdirectnegative inn swapb negative vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xexchangepositive inn swap positive vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xexchangenegative inpmatched swap negative vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate isolation
* 10 kOhm in series with each gate attenuates the kick of the drains during the decision
xisolatepositive positive gatepositive vss sky130_fd_pr__res_high_po_0p35 l=10
xisolatenegative negative gatenegative vss sky130_fd_pr__res_high_po_0p35 l=10

* clock inverter
* 4 um pfet, fast tail turn-on
xclockp clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclockn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset release delay
* The tail turns on 8 ns (fast_hot) to 23 ns (slow_cold) before the
* latch nodes are released, so the inputs settle from the tail kickback first.
xdelayp delayline clkb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelayn delayline clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelaycap delayline vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreleasep resetgate delayline vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreleasen resetgate delayline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail switch
* w 1 um l 1 um, low pair overdrive for gain before the latch
xtail tail clkb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* 9 um2 each, 4.8 to 8.3 mV sigma over 200 mismatch draws at the three corners; the chopped search cancels it
xinputpositive drainpositive gatepositive tail vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinputnegative drainnegative gatenegative tail vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cross-coupled latch
* l 0.3 um, latch mismatch divided by the pair gain
xlatchppositive outpositive outnegative drainpositive vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchpnegative outnegative outpositive drainnegative vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchnpositive outpositive outnegative vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatchnnegative outnegative outpositive vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to ground while clk is low and through the release delay
xresetdrainpositive drainpositive resetgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetdrainnegative drainnegative resetgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetoutpositive outpositive resetgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetoutnegative outnegative resetgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
* equal loads on both outputs
xsetp setlow outnegative vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetn setlow outnegative vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xresetp resetlow outpositive vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetn resetlow outpositive vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nand latch
xqpset q setlow vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqpfeedback q qb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqnset q setlow qstack vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqnfeedback qstack qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbpreset qb resetlow vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbpfeedback qb q vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbnreset qb resetlow qbstack vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbnfeedback qbstack q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
