hawcol loop stability on the core's pins, follower and integrator
.include $ROOT/benches/lib/rig_top.spice

* reference through its source impedance, with the ac source behind it
rref vref_src vref 1k

* logic levels through kit buffers, pixel 0 selected only while integrating
vpd pd_drv 0 0
vrst rst_drv 0 {vccd}
vsel sel_drv 0 0
vprst prst_drv 0 {vccd}
xbpd pd_drv 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2
xbrst rst_drv 0 0 vccd vccd amp_rst sky130_fd_sc_hd__buf_2
xbsel sel_drv 0 0 vccd vccd sel0 sky130_fd_sc_hd__buf_2
* prst through the row driver's buffer, whose low rail is v_ab behind its source impedance
vvab vab_src 0 {v_ab}
rvab vab_src vab 100
xbprst prst_drv vab 0 vccd vccd prst0 sky130_fd_sc_hd__buf_2
xcore vdda vccd 0 vref vpix col out pd amp_rst sel0 prst0 bench_core_column

* integrator hold, bench only: a noiseless resistor across cf, 10 MOhm to measure the column
* leakage and 100 GOhm once a noiseless dc source returns that leakage to col
rhold col out 100g noisy=0
ihold 0 col dc 0
* ac current into col for the open-loop gain, with vref held
iprobe 0 col dc 0 ac 0

* ngspice's default gmin of 1 pS across every junction would swamp the 100 GOhm hold
.option gmin=1e-15

.control
set num_threads=1
save v(out) v(col) v(vref) v(vccd)

* the loop gain is read at the core's pins as T = v(col) / (v(vref) - v(col)) with the ac source
* on vref. the input pair's gate capacitance also carries vref to col outside the loop, so T reads
* the integrator's margin a few degrees high (about 7 deg for a 0.1 pF gate, 20 deg for a gate of
* 0.8 pF) and the follower's by less. where the common-mode gain exceeds 1, v(col) sits a little
* above v(vref) while the loop gain is high, so T starts at -180 deg: the margins come from the
* phase at the crossing wrapped into one turn, as in the core_loop bench, and a loop that starts
* without gain or off the real axis reads as failed.
* the open-loop gain is the one the integrator uses, |v(out) / v(col)| with vref held at ac ground
* and a current into col. v(out) / (v(vref) - v(col)) with vref driven reads A_p / (1 - beta A_cm)
* instead, so the common-mode gain A_cm is solved from that response and printed on its own.
alter vvref acmag=1

* follower, reset closed
op
let reset_level = v(out)
let logic_high = v(vccd)
set reset_level = $&reset_level
set logic_high = $&logic_high
ac dec 20 0.1 1g
let t = v(col)/(v(vref)-v(col))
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
        let phase = tph[k]+x*(tph[k+1]-tph[k])
        let phase = phase-360*floor((phase+180)/360)
        let pm_f = phase+180
        if phase > 0
          let pm_f = phase-180
        end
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
if abs(sin(tph[0]*pi/180)) > sin(20*pi/180)
  let pm_f = 0
end
set pm_f = $&pm_f
set ugf_f = $&ugf_f

* integrator, reset open with pixel 0 selected
alter vrst dc=0
alter vsel dc=$logic_high
alter vprst dc=0
alter rhold resistance=10e6
op
let leakage = (v(out)-v(col))/10meg
set leakage = $&leakage
alter rhold resistance=100e9
alter ihold dc=$leakage
op
let out_low = v(out)
set out_low = $&out_low
let target_low = abs(v(out)-$reset_level)
set target_low = $&target_low
let ihigh = $leakage - (1.3 - v(col))/100e9
set ihigh = $&ihigh
ac dec 20 0.1 1g
let t = v(col)/(v(vref)-v(col))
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
        let phase = tph[k]+x*(tph[k+1]-tph[k])
        let phase = phase-360*floor((phase+180)/360)
        let pm_l = phase+180
        if phase > 0
          let pm_l = phase-180
        end
        let found = 1
      end
    end
  end
  let k = k+1
end
if found = 0
  let pm_l = 0
end
if tdb[0] < 20
  let pm_l = 0
end
set pm_l = $&pm_l
* vref driven at 0.1 Hz, kept to solve the common-mode gain
let ref_out_re = real(v(out)[0])
let ref_out_im = imag(v(out)[0])
let ref_col_re = real(v(col)[0])
let ref_col_im = imag(v(col)[0])
let ref_vref_re = real(v(vref)[0])
let ref_vref_im = imag(v(vref)[0])
set ref_out_re = $&ref_out_re
set ref_out_im = $&ref_out_im
set ref_col_re = $&ref_col_re
set ref_col_im = $&ref_col_im
set ref_vref_re = $&ref_vref_re
set ref_vref_im = $&ref_vref_im
* vref held, current into col
alter vvref acmag=0
alter iprobe acmag=1
ac dec 10 0.1 1
let a_n = -v(out)[0]/v(col)[0]
let gain_low = db(a_n)
set gain_low = $&gain_low
let ref_out = $ref_out_re + j($ref_out_im)
let ref_col = $ref_col_re + j($ref_col_im)
let ref_vref = $ref_vref_re + j($ref_vref_im)
let a_cm = (ref_out + a_n*ref_col)/ref_vref - a_n
let cm_low = db(a_cm)
set cm_low = $&cm_low
alter iprobe acmag=0
alter vvref acmag=1

* integrator with out at the top of its swing, 8 pA less returned to col
alter ihold dc=$ihigh
op
let out_high = v(out)
set out_high = $&out_high
let target_high = abs(v(out)-1.3)
set target_high = $&target_high
ac dec 20 0.1 1g
let t = v(col)/(v(vref)-v(col))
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
        let phase = tph[k]+x*(tph[k+1]-tph[k])
        let phase = phase-360*floor((phase+180)/360)
        let pm_h = phase+180
        if phase > 0
          let pm_h = phase-180
        end
        let found = 1
      end
    end
  end
  let k = k+1
end
if found = 0
  let pm_h = 0
end
if tdb[0] < 20
  let pm_h = 0
end
set pm_h = $&pm_h
* vref driven at 0.1 Hz, kept to solve the common-mode gain
let ref_out_re = real(v(out)[0])
let ref_out_im = imag(v(out)[0])
let ref_col_re = real(v(col)[0])
let ref_col_im = imag(v(col)[0])
let ref_vref_re = real(v(vref)[0])
let ref_vref_im = imag(v(vref)[0])
set ref_out_re = $&ref_out_re
set ref_out_im = $&ref_out_im
set ref_col_re = $&ref_col_re
set ref_col_im = $&ref_col_im
set ref_vref_re = $&ref_vref_re
set ref_vref_im = $&ref_vref_im
* vref held, current into col
alter vvref acmag=0
alter iprobe acmag=1
ac dec 10 0.1 1
let a_n = -v(out)[0]/v(col)[0]
let gain_high = db(a_n)
set gain_high = $&gain_high
let ref_out = $ref_out_re + j($ref_out_im)
let ref_col = $ref_col_re + j($ref_col_im)
let ref_vref = $ref_vref_re + j($ref_vref_im)
let a_cm = (ref_out + a_n*ref_col)/ref_vref - a_n
let cm_high = db(a_cm)
set cm_high = $&cm_high
alter iprobe acmag=0
alter vvref acmag=1

* integrator with out at the bottom of a charge-transfer read, vpix at that mode's 0.7 V.
* the leakage is measured again, since vpix now drives the selected pixel's reset switch
alter vvpix dc=0.7
alter rhold resistance=10e6
alter ihold dc=0
op
let leakage_bottom = (v(out)-v(col))/10meg
set leakage_bottom = $&leakage_bottom
let ibottom = $leakage_bottom - (0.24 - v(col))/100e9
set ibottom = $&ibottom
alter rhold resistance=100e9
alter ihold dc=$ibottom
op
let out_bottom = v(out)
set out_bottom = $&out_bottom
let target_bottom = abs(v(out)-0.24)
set target_bottom = $&target_bottom
ac dec 20 0.1 1g
let t = v(col)/(v(vref)-v(col))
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
        let phase = tph[k]+x*(tph[k+1]-tph[k])
        let phase = phase-360*floor((phase+180)/360)
        let pm_b = phase+180
        if phase > 0
          let pm_b = phase-180
        end
        let found = 1
      end
    end
  end
  let k = k+1
end
if found = 0
  let pm_b = 0
end
if tdb[0] < 20
  let pm_b = 0
end
set pm_b = $&pm_b
* vref driven at 0.1 Hz, kept to solve the common-mode gain
let ref_out_re = real(v(out)[0])
let ref_out_im = imag(v(out)[0])
let ref_col_re = real(v(col)[0])
let ref_col_im = imag(v(col)[0])
let ref_vref_re = real(v(vref)[0])
let ref_vref_im = imag(v(vref)[0])
set ref_out_re = $&ref_out_re
set ref_out_im = $&ref_out_im
set ref_col_re = $&ref_col_re
set ref_col_im = $&ref_col_im
set ref_vref_re = $&ref_vref_re
set ref_vref_im = $&ref_vref_im
* vref held, current into col
alter vvref acmag=0
alter iprobe acmag=1
ac dec 10 0.1 1
let a_n = -v(out)[0]/v(col)[0]
let gain_bottom = db(a_n)
set gain_bottom = $&gain_bottom
let ref_out = $ref_out_re + j($ref_out_im)
let ref_col = $ref_col_re + j($ref_col_im)
let ref_vref = $ref_vref_re + j($ref_vref_im)
let a_cm = (ref_out + a_n*ref_col)/ref_vref - a_n
let cm_bottom = db(a_cm)
set cm_bottom = $&cm_bottom
alter iprobe acmag=0
alter vvref acmag=1

* figures, each void unless out held within 10 mV of its target: the reset level, 1.3 V and 0.24 V
let pm_i = $pm_l
if $pm_h lt pm_i
  let pm_i = $pm_h
end
if $target_low gt 0.01
  let pm_i = 0
  set gain_low = 0
  set cm_low = 0
end
if $target_high gt 0.01
  let pm_i = 0
  set gain_high = 0
  set cm_high = 0
end
if $target_bottom gt 0.01
  set pm_b = 0
  set gain_bottom = 0
  set cm_bottom = 0
end
let gain_db = $gain_low
if $gain_high lt gain_db
  let gain_db = $gain_high
end
if $gain_bottom lt gain_db
  let gain_db = $gain_bottom
end
let cm_gain_db = $cm_low
if $cm_high gt cm_gain_db
  let cm_gain_db = $cm_high
end
if $cm_bottom gt cm_gain_db
  let cm_gain_db = $cm_bottom
end
let gbw_mhz = $ugf_f/1e6
let leakage_pa = $leakage*1e12
let leakage_bottom_pa = $leakage_bottom*1e12
echo "reset_level_v = $reset_level"
echo "out_low_v = $out_low"
echo "out_high_v = $out_high"
echo "out_bottom_v = $out_bottom"
echo "leakage_pa = $&leakage_pa"
echo "leakage_bottom_pa = $&leakage_bottom_pa"
echo "gain_low_db = $gain_low"
echo "gain_high_db = $gain_high"
echo "gain_bottom_db = $gain_bottom"
echo "cm_gain_low_db = $cm_low"
echo "cm_gain_high_db = $cm_high"
echo "cm_gain_bottom_db = $cm_bottom"
echo "pm_integrate_low_deg = $pm_l"
echo "pm_integrate_high_deg = $pm_h"
echo "pm_integrate_bottom_deg = $pm_b"
echo "pm_follower_deg = $pm_f"
echo "pm_integrate_deg = $&pm_i"
echo "gbw_mhz = $&gbw_mhz"
echo "gain_db = $&gain_db"
echo "cm_gain_db = $&cm_gain_db"
.endc
.end
