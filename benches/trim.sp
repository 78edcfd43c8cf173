hawcol trim dac range, follower offset against code, with the search's quarter step and without
.include $ROOT/cells/hawcol_core.spice
.include $ROOT/benches/lib/photodiode.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and reference
vvdd vdda 0 {vdd}
vvccd vccd 0 {vccd}
vvref vref_src 0 0.5
rref vref_src vref 1k
vvpix vpix 0 0.5

* logic levels through kit buffers, reset closed
vpd pd_drive 0 0
vrst rst_drive 0 {vccd}
xbpd pd_drive 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2
xbrst rst_drive 0 0 vccd vccd amp_rst sky130_fd_sc_hd__buf_2
vsearch search_drive 0 0
xbsearch search_drive 0 0 vccd vccd search sky130_fd_sc_hd__buf_2
vt0 t0_drive 0 0
vt1 t1_drive 0 0
vt2 t2_drive 0 0
vt3 t3_drive 0 0
vt4 t4_drive 0 0
xbt0 t0_drive 0 0 vccd vccd trim0 sky130_fd_sc_hd__buf_2
xbt1 t1_drive 0 0 vccd vccd trim1 sky130_fd_sc_hd__buf_2
xbt2 t2_drive 0 0 vccd vccd trim2 sky130_fd_sc_hd__buf_2
xbt3 t3_drive 0 0 vccd vccd trim3 sky130_fd_sc_hd__buf_2
xbt4 t4_drive 0 0 vccd vccd trim4 sky130_fd_sc_hd__buf_2

* core in follower with its loads
xcore vdda 0 pd vref col out amp_rst search trim0 trim1 trim2 trim3 trim4 hawcol_core
cwire col 0 0.2p
xadc out 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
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

.control
set num_threads=1
save v(out) v(vccd)
op
let logic_high = v(vccd)
set logic_high = $&logic_high
setplot const

* one operating point for each code, which gave the same steps as a 3 us transient to each, first
* with search low and then with it high, where the dac's quarter-step cell is on
let codes = vector(32)
let settled = vector(32)
let searched = vector(32)
let n = 0
while n < 32
  let code = n
  let bit = 0
  let rest = code
  foreach source vt0 vt1 vt2 vt3 vt4
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    if level > 0.5
      alter $source dc = $logic_high
    else
      alter $source dc = 0
    end
  end
  set code_now = $&code
  alter vsearch dc = 0
  op
  let out_last = v(out)
  set out_now = $&out_last
  setplot const
  let settled[$code_now] = $out_now
  alter vsearch dc = $logic_high
  op
  let out_last = v(out)
  set out_now = $&out_last
  setplot const
  let searched[$code_now] = $out_now
  let n = n+1
end

* settled out at each code without and with the search's shift, measured by hawcol.trim
setscale codes
set wr_singlescale
set wr_vecnames
wrdata trim.txt settled searched
.endc
.end
