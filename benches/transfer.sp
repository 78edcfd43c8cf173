hawcol charge-transfer read after a global exposure, with overexposed neighbours
.include $ROOT/benches/lib/rig_top.spice

* the mode's limits from 0 to 70 C, and below and above in the control block: exposure, window of the sixteenth
* pixel, top of the range against the part's own gain and against the nominal gain (fC), estimated dark
* current and largest overflow current (nA)
.param texp=6u last=15 top=7 nominal=1.5 dark=0 overflow=100

* pixel 0 and pixel 3 at the top of the range, the first and the last read, pixel 1 at the top of the range
* against the nominal gain and pixel 2 at half, which gives the part's own gain
xrig vdda vccd 0 vref_src vpix out vref amp_rst strobe_reset strobe_sample
+ sel_drv0 sel_drv1 sel_drv2 sel_drv3 sel_drv4 prst_drv0 prst_drv1 prst_drv2 prst_drv3 prst_drv4
+ bench_column_transfer texp={texp} last={last} top={top} dark={dark} overflow={overflow}
+ light0=1 light1={nominal/top} light2=0.5 light3=1

* temperature of the run
btemperature temperature 0 v = temper
rtemperature temperature 0 1meg

* the default charge tolerance of the time step, 10 fC, is thirty times the 0.32 fC that the row allows, and
* the charge that a release leaves on the diode moved by up to 21 mV with the step sequence. a tight charge
* tolerance with gear integration, which does not ring on the switches' fast channels, holds it to 0.1 mV
.option method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let celsius = v(temperature)
set celsius = $&celsius

* at -40 C the overflow limit is 20 nA, since the kit diode's model stops a transient near 0.1 V of forward
* bias and 20 nA already takes a clamped neighbour to -0.07 V
if $celsius lt 0
  alterparam top=8
  alterparam overflow=20
  reset
end

* above 70 C the reset switch takes charge from a pixel that waits near the top of the range for the full
* column's 40 us, and above 85 C the dark charge of the sixteenth pixel passes a tenth of the range. the
* exposure is short there and four pixels are read in consecutive windows, each light lowered by the dark
* current, which doubles about every 9.8 C from 384 pA at 125 C
if $celsius gt 70
  let dark_na = 0.384 * 2^(($celsius - 125) / 9.8)
  alterparam texp=1.5u
  alterparam last=4
  alterparam top=6.5
  alterparam nominal=1.7
  alterparam dark=$&dark_na
  reset
end

* pixel supply of the charge-transfer mode
alter vvpix dc=0.7
save v(out) v(vccd) v(amp_rst) v(strobe_reset) v(strobe_sample) v(xrig.diode5) v(sel_drv0) v(sel_drv1) v(sel_drv2) v(sel_drv3) v(sel_drv4) v(prst_drv0) v(prst_drv1) v(prst_drv2) v(prst_drv3) v(prst_drv4) i(v.xrig.xpd0.vmeter) i(v.xrig.xpd1.vmeter) i(v.xrig.xpd2.vmeter) i(v.xrig.xpd3.vmeter) i(v.xrig.xpd5.vmeter) @d.xrig.xpd0.xd.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xrig.xpd0.xd.dsky130_fd_pr__diode_pw2nd_05v5[capcur] @d.xrig.xpd1.xd.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xrig.xpd1.xd.dsky130_fd_pr__diode_pw2nd_05v5[capcur] @d.xrig.xpd2.xd.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xrig.xpd2.xd.dsky130_fd_pr__diode_pw2nd_05v5[capcur] @d.xrig.xpd3.xd.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xrig.xpd3.xd.dsky130_fd_pr__diode_pw2nd_05v5[capcur]

* the last reference read ends T_pre + T_cds after the amp_rst fall of window last + 5
if $celsius gt 70
  tran 2n 25.3u
else
  tran 2n 55.1u
end
let out = v(out)
let amp_rst = v(amp_rst)/v(vccd)
let strobe_reset = v(strobe_reset)
let strobe_sample = v(strobe_sample)
let neighbour = v(xrig.diode5)
let overflow = i(v.xrig.xpd5.vmeter)
let sel4 = v(sel_drv4)/v(vccd)
let prst4 = v(prst_drv4)/v(vccd)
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
wrdata transfer.txt out amp_rst strobe_reset strobe_sample sel0 sel1 sel2 sel3 sel4 prst0 prst1 prst2 prst3 prst4 light0 light1 light2 light3 junction0 junction1 junction2 junction3 overflow neighbour
.endc
.end
