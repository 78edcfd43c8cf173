hawcol amplifier loop stability, follower and integration
.include $ROOT/cells/hawcol_core.spice
.include $ROOT/benches/lib/photodiode.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and reference
vvdd vdda 0 {vdd}
vvccd vccd 0 {vccd}
vvref vref_src 0 0.5
rref vref_src vref 1k
vvpix vpix 0 0.5

* logic levels through kit buffers, trim code 16
vpd pd_drive 0 0
vrst rst_drive 0 {vccd}
vtrimhigh trim_high 0 {vccd}
xbpd pd_drive 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2
xbrst rst_drive 0 0 vccd vccd amp_rst sky130_fd_sc_hd__buf_2
xblow 0 0 0 vccd vccd trim_low sky130_fd_sc_hd__buf_2
xbhigh trim_high 0 0 vccd vccd trim_msb sky130_fd_sc_hd__buf_2

* pixel 0 of the copy, selected only while integrating
vsel sel_drive 0 0
vprst prst_drive 0 {vccd}
xbsel sel_drive 0 0 vccd vccd sel_on sky130_fd_sc_hd__buf_2
xbprst prst_drive 0 0 vccd vccd prst_on sky130_fd_sc_hd__buf_2

* core in follower, the operating point the copy must match
xcore vdda 0 pd vref col out amp_rst trim_low trim_low trim_low trim_low trim_msb hawcol_core
cwire col 0 0.2p
xadc out 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xpixel0 col 0 vdda vpix diode0 0 hawcol_pixel
xphoto0 diode0 0 bench_photodiode
xpixel1 col 0 vdda vpix diode1 0 hawcol_pixel
xphoto1 diode1 0 bench_photodiode
xpixel2 col 0 vdda vpix diode2 0 hawcol_pixel
xphoto2 diode2 0 bench_photodiode
xpixel3 col 0 vdda vpix diode3 0 hawcol_pixel
xphoto3 diode3 0 bench_photodiode
xpixel4 col 0 vdda vpix diode4 0 hawcol_pixel
xphoto4 diode4 0 bench_photodiode
xpixel5 col 0 vdda vpix diode5 0 hawcol_pixel
xphoto5 diode5 0 bench_photodiode
xpixel6 col 0 vdda vpix diode6 0 hawcol_pixel
xphoto6 diode6 0 bench_photodiode
xpixel7 col 0 vdda vpix diode7 0 hawcol_pixel
xphoto7 diode7 0 bench_photodiode
xpixel8 col 0 vdda vpix diode8 0 hawcol_pixel
xphoto8 diode8 0 bench_photodiode
xpixel9 col 0 vdda vpix diode9 0 hawcol_pixel
xphoto9 diode9 0 bench_photodiode
xpixel10 col 0 vdda vpix diode10 0 hawcol_pixel
xphoto10 diode10 0 bench_photodiode
xpixel11 col 0 vdda vpix diode11 0 hawcol_pixel
xphoto11 diode11 0 bench_photodiode
xpixel12 col 0 vdda vpix diode12 0 hawcol_pixel
xphoto12 diode12 0 bench_photodiode
xpixel13 col 0 vdda vpix diode13 0 hawcol_pixel
xphoto13 diode13 0 bench_photodiode
xpixel14 col 0 vdda vpix diode14 0 hawcol_pixel
xphoto14 diode14 0 bench_photodiode
xpixel15 col 0 vdda vpix diode15 0 hawcol_pixel
xphoto15 diode15 0 bench_photodiode

* copy of hawcol_core opened at the amplifier's inverting input. Middlebrook double
* injection there keeps the true operating point and the loading of both sides.
* Its devices repeat those of hawcol_core, and the follower operating points of the
* two must agree within 1 mV or the phase margins print as 0.
xota vdda 0 vref inject outc vbp vbn trima trimb hawcol_ota
xbias vdda 0 pd vbp vbn hawcol_bias
xdac vdda 0 pd vbp trim_low trim_low trim_low trim_low trim_msb trima trimb hawcol_trimdac
xfeedback colc outc sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xresetcol colc amp_rst middle 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xresetout middle amp_rst outc 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xresetmid middle resetb vref 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy colc resetb colc 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetinvp resetb amp_rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xresetinvn resetb amp_rst 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vinject inject colc dc 0 ac 1
iinject 0 inject dc 0 ac 0
cwirec colc 0 0.2p
xadcc outc 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcpixel0 colc sel_on prst_on vpix cdiode0 0 hawcol_pixel
xcphoto0 cdiode0 0 bench_photodiode
xcpixel1 colc 0 vdda vpix cdiode1 0 hawcol_pixel
xcphoto1 cdiode1 0 bench_photodiode
xcpixel2 colc 0 vdda vpix cdiode2 0 hawcol_pixel
xcphoto2 cdiode2 0 bench_photodiode
xcpixel3 colc 0 vdda vpix cdiode3 0 hawcol_pixel
xcphoto3 cdiode3 0 bench_photodiode
xcpixel4 colc 0 vdda vpix cdiode4 0 hawcol_pixel
xcphoto4 cdiode4 0 bench_photodiode
xcpixel5 colc 0 vdda vpix cdiode5 0 hawcol_pixel
xcphoto5 cdiode5 0 bench_photodiode
xcpixel6 colc 0 vdda vpix cdiode6 0 hawcol_pixel
xcphoto6 cdiode6 0 bench_photodiode
xcpixel7 colc 0 vdda vpix cdiode7 0 hawcol_pixel
xcphoto7 cdiode7 0 bench_photodiode
xcpixel8 colc 0 vdda vpix cdiode8 0 hawcol_pixel
xcphoto8 cdiode8 0 bench_photodiode
xcpixel9 colc 0 vdda vpix cdiode9 0 hawcol_pixel
xcphoto9 cdiode9 0 bench_photodiode
xcpixel10 colc 0 vdda vpix cdiode10 0 hawcol_pixel
xcphoto10 cdiode10 0 bench_photodiode
xcpixel11 colc 0 vdda vpix cdiode11 0 hawcol_pixel
xcphoto11 cdiode11 0 bench_photodiode
xcpixel12 colc 0 vdda vpix cdiode12 0 hawcol_pixel
xcphoto12 cdiode12 0 bench_photodiode
xcpixel13 colc 0 vdda vpix cdiode13 0 hawcol_pixel
xcphoto13 cdiode13 0 bench_photodiode
xcpixel14 colc 0 vdda vpix cdiode14 0 hawcol_pixel
xcphoto14 cdiode14 0 bench_photodiode
xcpixel15 colc 0 vdda vpix cdiode15 0 hawcol_pixel
xcphoto15 cdiode15 0 bench_photodiode

* bench-only 1 GOhm across the feedback capacitor holds the integrator's operating
* point. Its pole near 8 kHz lies far below the loop's crossover.
rhold colc outc 1g
* column current that cancels the column leakage, then lifts out to the top of its
* swing for the second gain point
ihold colc 0 dc 0

.control
set num_threads=1
save v(out) v(col) v(outc) v(colc) v(inject) i(vinject) v(vccd)

* follower, reset closed
op
let match = abs(v(out)-v(outc))+abs(v(col)-v(colc))
let out_follower = v(outc)
let logic_high = v(vccd)
set match = $&match
set out_follower = $&out_follower
set logic_high = $&logic_high
alter vinject acmag=1
alter iinject acmag=0
ac dec 20 1 1g
let tv = -v(colc)/v(inject)
set tvplot = $curplot
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 1 1g
let ir = i(vinject)
let ti = ir/(1-ir)
let tv = {$tvplot}.tv

let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fr = real(frequency)
let found = 0
let k = 0
while k < length(tdb)-1
  if found = 0
    if tdb[k] >= 0
      if tdb[k+1] < 0
        let x = tdb[k]/(tdb[k]-tdb[k+1])
        let ugf_f = fr[k]*(fr[k+1]/fr[k])^x
        let pm_f = 180+tph[k]+x*(tph[k+1]-tph[k])
        let found = 1
      end
    end
  end
  let k = k+1
end
if found = 0
  let pm_f = 0
  let ugf_f = 0
end
if tdb[0] < 20
  let pm_f = 0
end
if abs(tph[0]) > 20
  let pm_f = 0
end
let gain_f = tdb[0]
if $match > 1e-3
  let pm_f = 0
end
set pm_f = $&pm_f
set ugf_f = $&ugf_f

* integration, reset open with pixel 0 selected
alter vrst dc=0
alter vsel dc = $logic_high
alter vprst dc=0
op
let leak = (v(outc)-0.5)/1e9
let hold_low = -leak
let hold_high = 0.8e-9-leak
set hold_low = $&hold_low
set hold_high = $&hold_high
alter ihold dc = $hold_low
op
let out_low = v(outc)
set out_low = $&out_low
alter vinject acmag=1
alter iinject acmag=0
ac dec 20 1 1g
let tv = -v(colc)/v(inject)
set tvplot = $curplot
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 1 1g
let ir = i(vinject)
let ti = ir/(1-ir)
let tv = {$tvplot}.tv

let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fr = real(frequency)
let found = 0
let k = 0
while k < length(tdb)-1
  if found = 0
    if tdb[k] >= 0
      if tdb[k+1] < 0
        let x = tdb[k]/(tdb[k]-tdb[k+1])
        let ugf_i = fr[k]*(fr[k+1]/fr[k])^x
        let pm_i = 180+tph[k]+x*(tph[k+1]-tph[k])
        let found = 1
      end
    end
  end
  let k = k+1
end
if found = 0
  let pm_i = 0
  let ugf_i = 0
end
if tdb[0] < 20
  let pm_i = 0
end
if abs(tph[0]) > 20
  let pm_i = 0
end
let gain_i = tdb[0]
set gain_low = $&gain_i
if abs($out_low - 0.5) > 0.05
  let pm_i = 0
end
set pm_i = $&pm_i

* open-loop gain with out near the top of its 0.5 to 1.3 V swing
alter ihold dc = $hold_high
op
let out_high = v(outc)
set out_high = $&out_high
alter vinject acmag=1
alter iinject acmag=0
ac dec 20 1 1g
let tv = -v(colc)/v(inject)
set tvplot = $curplot
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 1 1g
let ir = i(vinject)
let ti = ir/(1-ir)
let tv = {$tvplot}.tv

let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let fr = real(frequency)
let found = 0
let k = 0
while k < length(tdb)-1
  if found = 0
    if tdb[k] >= 0
      if tdb[k+1] < 0
        let x = tdb[k]/(tdb[k]-tdb[k+1])
        let ugf_h = fr[k]*(fr[k+1]/fr[k])^x
        let pm_h = 180+tph[k]+x*(tph[k+1]-tph[k])
        let found = 1
      end
    end
  end
  let k = k+1
end
if found = 0
  let pm_h = 0
  let ugf_h = 0
end
if tdb[0] < 20
  let pm_h = 0
end
if abs(tph[0]) > 20
  let pm_h = 0
end
let gain_h = tdb[0]
let gain_db = $gain_low
if gain_h < gain_db
  let gain_db = gain_h
end
if abs($out_high - 1.3) > 0.05
  let gain_db = 0
end
if abs($out_low - 0.5) > 0.05
  let gain_db = 0
end
let gbw_mhz = $ugf_f/1e6
echo "operating point: follower out $out_follower V, copy mismatch $match V, integrator out $out_low V and $out_high V"
echo "gain_low_db = $gain_low"
echo "gain_high_db = $&gain_h"
echo "pm_follower_deg = $pm_f"
echo "pm_integrate_deg = $pm_i"
echo "gbw_mhz = $&gbw_mhz"
echo "gain_db = $&gain_db"
.endc
.end
