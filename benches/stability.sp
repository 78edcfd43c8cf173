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

* ngspice's default gmin of 1 pS across every junction would swamp the 100 GOhm hold
.option gmin=1e-15

.control
set num_threads=1
save v(out) v(col) v(vref) v(vccd)

* the loop gain is read at the core's pins as T = v(col) / (v(vref) - v(col)), and the amplifier's
* own gain as v(out) / (v(vref) - v(col)). the input pair's gate capacitance also carries vref to
* col outside the loop, so T reads the integrator's margin a few degrees high (about 7 deg for a
* 0.1 pF gate, 20 deg for a gate of 0.8 pF) and the follower's by less.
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
let gain = v(out)/(v(vref)-v(col))
let gain_low = db(gain[0])
set gain_low = $&gain_low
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
        let pm_l = 180+tph[k]+x*(tph[k+1]-tph[k])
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

* integrator with out at the top of its swing, 8 pA less returned to col
alter ihold dc=$ihigh
op
let out_high = v(out)
set out_high = $&out_high
let target_high = abs(v(out)-1.3)
set target_high = $&target_high
ac dec 20 0.1 1g
let gain = v(out)/(v(vref)-v(col))
let gain_high = db(gain[0])
set gain_high = $&gain_high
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
        let pm_h = 180+tph[k]+x*(tph[k+1]-tph[k])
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

* figures, void unless out held within 10 mV of the reset level and of 1.3 V
let pm_i = $pm_l
if $pm_h lt pm_i
  let pm_i = $pm_h
end
let gain_db = $gain_low
if $gain_high lt gain_db
  let gain_db = $gain_high
end
if $target_low gt 0.01
  let pm_i = 0
  let gain_db = 0
end
if $target_high gt 0.01
  let pm_i = 0
  let gain_db = 0
end
let gbw_mhz = $ugf_f/1e6
let leakage_pa = $leakage*1e12
echo "reset_level_v = $reset_level"
echo "out_low_v = $out_low"
echo "out_high_v = $out_high"
echo "leakage_pa = $&leakage_pa"
echo "gain_low_db = $gain_low"
echo "gain_high_db = $gain_high"
echo "pm_integrate_low_deg = $pm_l"
echo "pm_integrate_high_deg = $pm_h"
echo "pm_follower_deg = $pm_f"
echo "pm_integrate_deg = $&pm_i"
echo "gbw_mhz = $&gbw_mhz"
echo "gain_db = $&gain_db"
.endc
.end
