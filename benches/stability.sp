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
* without gain reads as failed.
* the open-loop gain is the one the integrator uses, |v(out) / v(col)| with vref held at ac ground
* and a current into col. v(out) / (v(vref) - v(col)) with vref driven reads A_p / (1 - beta A_cm)
* instead, so the common-mode gain A_cm is solved from that response and printed on its own.
op
let reset_level = v(out)
let logic_high = v(vccd)
set reset_level = $&reset_level
set logic_high = $&logic_high
set pm_integrate = 180
set gain_least = 1000
set cm_most = -1000

* the follower with the reset closed, then the integrator with the reset open, pixel 0 selected and
* out held at the reset level, at 1.3 V and at 0.24 V, the bottom of a charge-transfer read with vpix
* at that mode's 0.7 V. at each level a 10 MOhm hold measures the column leakage, and a noiseless dc
* source returns it less the current that holds out at the level through the 100 GOhm hold
set k = 0
foreach level follower low high bottom
  if $k = 1
    alter vrst dc=0
    alter vsel dc=$logic_high
    alter vprst dc=0
  end
  if $k = 3
    alter vvpix dc=0.7
  end
  if $k > 0
    let target = $reset_level
    if $k = 2
      let target = 1.3
    end
    if $k = 3
      let target = 0.24
    end
    set target = $&target
    alter rhold resistance=10e6
    alter ihold dc=0
    op
    let leakage = (v(out)-v(col))/10meg
    let held = leakage - ($target - v(col))/100e9
    set leakage = $&leakage
    set held = $&held
    alter rhold resistance=100e9
    alter ihold dc=$held
    op
    let level_v = v(out)
    let miss = abs(v(out) - $target)
    set level_v = $&level_v
    set miss = $&miss
  end

  * loop gain and margin with vref driven
  alter vvref acmag=1
  ac dec 20 0.1 1g
  let t = v(col)/(v(vref)-v(col))
  let tdb = db(t)
  let tph = 180*cph(t)/pi
  let fr = real(frequency)
  let pm = 0
  let ugf = 0
  let found = 0
  let i = 0
  while i < length(tdb)-1
    if found = 0
      if tdb[i] >= 0
        if tdb[i+1] < 0
          let x = tdb[i]/(tdb[i]-tdb[i+1])
          let ugf = fr[i]*(fr[i+1]/fr[i])^x
          let phase = tph[i]+x*(tph[i+1]-tph[i])
          let phase = phase-360*floor((phase+180)/360)
          let pm = phase+180
          if phase > 0
            let pm = phase-180
          end
          let found = 1
        end
      end
    end
    let i = i+1
  end
  if tdb[0] < 20
    let pm = 0
  end
  set pm = $&pm

  if $k = 0
    * the follower's loop must start on the real axis; the integrator's starts on the hold's pole
    if abs(sin(tph[0]*pi/180)) > sin(20*pi/180)
      set pm = 0
    end
    let gbw_mhz = ugf/1e6
    echo "reset_level_v = $reset_level"
    echo "pm_follower_deg = $pm"
    echo "gbw_mhz = $&gbw_mhz"
  else
    * the vref-driven response at 0.1 Hz, kept to solve the common-mode gain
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

    * open-loop gain with vref held and a current into col
    alter vvref acmag=0
    alter iprobe acmag=1
    ac dec 10 0.1 1
    let a_n = -v(out)[0]/v(col)[0]
    let gain = db(a_n)
    let ref_out = $ref_out_re + j($ref_out_im)
    let ref_col = $ref_col_re + j($ref_col_im)
    let ref_vref = $ref_vref_re + j($ref_vref_im)
    let a_cm = (ref_out + a_n*ref_col)/ref_vref - a_n
    let cm = db(a_cm)
    set gain = $&gain
    set cm = $&cm
    alter iprobe acmag=0

    * figures of the level, void unless out is held within 10 mV of it
    if $miss gt 0.01
      set pm = 0
      set gain = 0
      set cm = 0
      set pm_integrate = 0
      set gain_least = 0
    end
    if $pm lt $pm_integrate
      if $k < 3
        set pm_integrate = $pm
      end
    end
    if $gain lt $gain_least
      set gain_least = $gain
    end
    if $cm gt $cm_most
      set cm_most = $cm
    end
    let leakage_pa = $leakage*1e12
    set name = out_{$level}_v
    echo "$name = $level_v"
    set name = leakage_{$level}_pa
    echo "$name = $&leakage_pa"
    set name = gain_{$level}_db
    echo "$name = $gain"
    set name = cm_gain_{$level}_db
    echo "$name = $cm"
    set name = pm_integrate_{$level}_deg
    echo "$name = $pm"
  end
  let next = $k+1
  set k = $&next
end

* the smaller integrating margin of the direct read's two levels, the smallest gain of the three
* levels and the largest common-mode gain
echo "pm_integrate_deg = $pm_integrate"
echo "gain_db = $gain_least"
echo "cm_gain_db = $cm_most"
.endc
.end
