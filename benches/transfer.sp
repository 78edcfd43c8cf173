hawcol charge-transfer read after a global exposure, with overexposed neighbours
.include $ROOT/benches/lib/rig_top.spice

* photocurrent in nA of the brightest pixel, which it collects up to the linear range by its read 7.8 us
* after the release, and of each of the 12 neighbours, at the limits stated for each corner's temperature.
* the ranges at 27 C and -40 C hold at the crossings of the same temperature too: 0.8 nA at 27 C lost
* 50.7 mV to the clamp at sf, whose photodiode is 15 fF, and 0.25 nA at -40 C read 16.2 mV high at
* ss_low_rc, whose Cf is 17 fF (doc/notes/transfer_range.md)
bbright bright 0 v = temper < 0 ? 0.23 : (temper > 90 ? 0.1 : 0.6)
boverflow overflow 0 v = temper < 0 ? 20 : 100

* pixels 0 and 2 dark, 1 at half and 3 at the full current of bright
xrig vdda vccd 0 vref_src vpix out vref amp_rst strobe_reset strobe_sample
+ sel_drv0 sel_drv1 sel_drv2 sel_drv3 prst_drv0 prst_drv1 prst_drv2 prst_drv3 bright overflow
+ bench_column_transfer light1=0.5 light3=1

* the default charge tolerance of the time step, 10 fC, is thirty times the 0.32 fC that the row allows, and
* the charge that a release leaves on the diode moved by up to 21 mV with the step sequence. a tight charge
* tolerance with gear integration, which does not ring on the switches' fast channels, holds it to 0.1 mV
.option method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vccd) v(amp_rst) v(strobe_reset) v(strobe_sample) v(xrig.diode4) v(sel_drv0) v(sel_drv1) v(sel_drv2) v(sel_drv3) v(prst_drv0) v(prst_drv1) v(prst_drv2) v(prst_drv3) i(v.xrig.xpd0.vmeter) i(v.xrig.xpd1.vmeter) i(v.xrig.xpd2.vmeter) i(v.xrig.xpd3.vmeter) i(v.xrig.xpd4.vmeter) @d.xrig.xpd0.xd.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xrig.xpd0.xd.dsky130_fd_pr__diode_pw2nd_05v5[capcur] @d.xrig.xpd1.xd.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xrig.xpd1.xd.dsky130_fd_pr__diode_pw2nd_05v5[capcur] @d.xrig.xpd2.xd.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xrig.xpd2.xd.dsky130_fd_pr__diode_pw2nd_05v5[capcur] @d.xrig.xpd3.xd.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xrig.xpd3.xd.dsky130_fd_pr__diode_pw2nd_05v5[capcur]
tran 2n 20.1u
let out = v(out)
let amp_rst = v(amp_rst)/v(vccd)
let strobe_reset = v(strobe_reset)
let strobe_sample = v(strobe_sample)
let neighbour = v(xrig.diode4)
let overflow = i(v.xrig.xpd4.vmeter)
let sel0 = v(sel_drv0)/v(vccd)
let prst0 = v(prst_drv0)/v(vccd)
let light0 = i(v.xrig.xpd0.vmeter)
let junction0 = @d.xrig.xpd0.xd.dsky130_fd_pr__diode_pw2nd_05v5[capcur] - @d.xrig.xpd0.xd.dsky130_fd_pr__diode_pw2nd_05v5[id]
let sel1 = v(sel_drv1)/v(vccd)
let prst1 = v(prst_drv1)/v(vccd)
let light1 = i(v.xrig.xpd1.vmeter)
let junction1 = @d.xrig.xpd1.xd.dsky130_fd_pr__diode_pw2nd_05v5[capcur] - @d.xrig.xpd1.xd.dsky130_fd_pr__diode_pw2nd_05v5[id]
let sel2 = v(sel_drv2)/v(vccd)
let prst2 = v(prst_drv2)/v(vccd)
let light2 = i(v.xrig.xpd2.vmeter)
let junction2 = @d.xrig.xpd2.xd.dsky130_fd_pr__diode_pw2nd_05v5[capcur] - @d.xrig.xpd2.xd.dsky130_fd_pr__diode_pw2nd_05v5[id]
let sel3 = v(sel_drv3)/v(vccd)
let prst3 = v(prst_drv3)/v(vccd)
let light3 = i(v.xrig.xpd3.vmeter)
let junction3 = @d.xrig.xpd3.xd.dsky130_fd_pr__diode_pw2nd_05v5[capcur] - @d.xrig.xpd3.xd.dsky130_fd_pr__diode_pw2nd_05v5[id]
wrdata transfer.txt out amp_rst strobe_reset strobe_sample sel0 sel1 sel2 sel3 prst0 prst1 prst2 prst3 light0 light1 light2 light3 junction0 junction1 junction2 junction3 overflow neighbour
.endc
.end
