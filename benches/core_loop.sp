hawcol core follower loop, drawn core alone
.include $ROOT/cells/hawcol_pixel_pair.spice
.include $ROOT/benches/lib/photodiode.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and reference
vvdd vdda 0 {vdd}
vvccd vccd 0 {vccd}
vvpix vpix 0 0.5
vvref vref_src 0 dc 0.5 ac 1m
rref vref_src vref 1k

* logic levels through kit buffers, follower at trim code 16
vpd pd_drive 0 0
vrst rst_drive 0 {vccd}
vtrimhigh trim_high 0 {vccd}
xbpd pd_drive 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2
xbrst rst_drive 0 0 vccd vccd amp_rst sky130_fd_sc_hd__buf_2
xblow 0 0 0 vccd vccd trim_low sky130_fd_sc_hd__buf_2
xbhigh trim_high 0 0 vccd vccd trim_msb sky130_fd_sc_hd__buf_2

xcore vdda 0 pd vref col out amp_rst trim_low trim_low trim_low trim_low trim_low trim_msb hawcol_core

* column load
* 9.9 um square mim stands for the 0.2 pF column wire
xwire col 0 sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xpair0 col 0 0 vdda vdda vpix diode0 diode1 0 hawcol_pixel_pair
xpair1 col 0 0 vdda vdda vpix diode2 diode3 0 hawcol_pixel_pair
xpair2 col 0 0 vdda vdda vpix diode4 diode5 0 hawcol_pixel_pair
xpair3 col 0 0 vdda vdda vpix diode6 diode7 0 hawcol_pixel_pair
xpair4 col 0 0 vdda vdda vpix diode8 diode9 0 hawcol_pixel_pair
xpair5 col 0 0 vdda vdda vpix diode10 diode11 0 hawcol_pixel_pair
xpair6 col 0 0 vdda vdda vpix diode12 diode13 0 hawcol_pixel_pair
xpair7 col 0 0 vdda vdda vpix diode14 diode15 0 hawcol_pixel_pair
xphoto0 diode0 0 bench_photodiode
xphoto1 diode1 0 bench_photodiode
xphoto2 diode2 0 bench_photodiode
xphoto3 diode3 0 bench_photodiode
xphoto4 diode4 0 bench_photodiode
xphoto5 diode5 0 bench_photodiode
xphoto6 diode6 0 bench_photodiode
xphoto7 diode7 0 bench_photodiode
xphoto8 diode8 0 bench_photodiode
xphoto9 diode9 0 bench_photodiode
xphoto10 diode10 0 bench_photodiode
xphoto11 diode11 0 bench_photodiode
xphoto12 diode12 0 bench_photodiode
xphoto13 diode13 0 bench_photodiode
xphoto14 diode14 0 bench_photodiode
xphoto15 diode15 0 bench_photodiode

* column adc sampling capacitor, 0.5 pF
xadc out 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

.control
set num_threads=1
save v(col) v(vref) v(out)

op
let out_dc = v(out)
let col_dc = v(col)
set out_dc = $&out_dc
set col_dc = $&col_dc

* loop gain from the closed loop at the pins
ac dec 40 10 1g
let t = v(col)/(v(vref)-v(col))
let tdb = db(t)
let tph = 180*cph(t)/pi
let fr = real(frequency)
let found = 0
let pm = 0
let ugf = 0
let k = 0
while k < length(tdb)-1
  if found = 0
    if tdb[k] >= 0
      if tdb[k+1] < 0
        let x = tdb[k]/(tdb[k]-tdb[k+1])
        let ugf = fr[k]*(fr[k+1]/fr[k])^x
        let phase = tph[k]+x*(tph[k+1]-tph[k])
        let phase = phase-360*floor((phase+180)/360)
        let pm = phase+180
        if phase > 0
          let pm = phase-180
        end
        let found = 1
      end
    end
  end
  let k = k+1
end

* finite common-mode rejection can hold v(col) a little above v(vref) where the loop gain is high, so
* T may start at -180 deg: the margin comes from the wrapped phase at the crossing, and a loop that
* starts without gain or off the real axis reads as failed
if tdb[0] < 20
  let pm = 0
end
if abs(sin(tph[0]*pi/180)) > sin(20*pi/180)
  let pm = 0
end
if abs($out_dc - 0.5) > 0.05
  let pm = 0
end
let t_low_db = tdb[0]
let ugf_mhz = ugf/1e6
echo "operating point: out $out_dc V, col $col_dc V"
let low_phase = tph[0]
echo "low-frequency phase of T: $&low_phase deg"
echo "t_low_db = $&t_low_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_follower_deg = $&pm"
.endc
.end
