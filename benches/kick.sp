hawcol kickback at the comparator's inputs, the turn of its decision against a staircase on the reference side
.include $ROOT/cells/hawcol_pixel_pair.spice
.include $ROOT/benches/lib/photodiode.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* the exchange of the comparator's inputs, 0 or 1, set with --at swapped=1
.param swapped=0

* supplies and reference
vvdd vdda 0 {vdd}
vvccd vccd 0 {vccd}
vvref vref_src 0 0.5
rref vref_src vref 1k
vvpix vpix 0 0.5

* logic levels through kit buffers: the core in reset as a follower at trim code 16, search low
vpd pd_drive 0 0
vrst rst_drive 0 {vccd}
vtrimhigh trim_high 0 {vccd}
xbpd pd_drive 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2
xbrst rst_drive 0 0 vccd vccd amp_rst sky130_fd_sc_hd__buf_2
xblow 0 0 0 vccd vccd trim_low sky130_fd_sc_hd__buf_2
xbhigh trim_high 0 0 vccd vccd trim_msb sky130_fd_sc_hd__buf_2
xcore vdda 0 pd vref col out amp_rst trim_low trim_low trim_low trim_low trim_low trim_msb hawcol_core

* column and adc loads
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

* the comparator's reference input sits on vref through an ideal source, which adds no impedance: the
* follower's own offset, set after the operating point, and a staircase from +2 mV down to -2 mV in
* 0.1 mV steps, one a 500 ns period. each level settles 400 ns before a 100 ns strobe, as in the search
vstair stair 0 pwl(0 2m 1u 2m 1.001u 1.9m 1.5u 1.9m 1.501u 1.8m 2u 1.8m 2.001u 1.7m 2.5u 1.7m 2.501u 1.6m
+ 3u 1.6m 3.001u 1.5m 3.5u 1.5m 3.501u 1.4m 4u 1.4m 4.001u 1.3m 4.5u 1.3m 4.501u 1.2m 5u 1.2m 5.001u 1.1m
+ 5.5u 1.1m 5.501u 1m 6u 1m 6.001u 0.9m 6.5u 0.9m 6.501u 0.8m 7u 0.8m 7.001u 0.7m 7.5u 0.7m 7.501u 0.6m
+ 8u 0.6m 8.001u 0.5m 8.5u 0.5m 8.501u 0.4m 9u 0.4m 9.001u 0.3m 9.5u 0.3m 9.501u 0.2m 10u 0.2m 10.001u 0.1m
+ 10.5u 0.1m 10.501u 0 11u 0 11.001u -0.1m 11.5u -0.1m 11.501u -0.2m 12u -0.2m 12.001u -0.3m
+ 12.5u -0.3m 12.501u -0.4m 13u -0.4m 13.001u -0.5m 13.5u -0.5m 13.501u -0.6m 14u -0.6m 14.001u -0.7m
+ 14.5u -0.7m 14.501u -0.8m 15u -0.8m 15.001u -0.9m 15.5u -0.9m 15.501u -1m 16u -1m 16.001u -1.1m
+ 16.5u -1.1m 16.501u -1.2m 17u -1.2m 17.001u -1.3m 17.5u -1.3m 17.501u -1.4m 18u -1.4m 18.001u -1.5m
+ 18.5u -1.5m 18.501u -1.6m 19u -1.6m 19.001u -1.7m 19.5u -1.7m 19.501u -1.8m 20u -1.8m 20.001u -1.9m
+ 20.5u -1.9m 20.501u -2m)
voff offset 0 dc 0
breference reference vref v = v(offset) + v(stair)

* clock and swap through kit buffers, as from the logic
vclk clk_drive 0 pulse(0 {vccd} 0.9u 2n 2n 98n 500n)
xbclk clk_drive 0 0 vccd vccd clk sky130_fd_sc_hd__buf_2
vswap swap_drive 0 {swapped*vccd}
xbswap swap_drive 0 0 vccd vccd swap sky130_fd_sc_hd__buf_2
xcomp vdda 0 clk swap out reference q hawcol_comp
xbq q 0 0 vccd vccd decision sky130_fd_sc_hd__buf_2

* at reltol 1e-4 decisions within about 1 mV of the turn at fast_hot followed the integration error
.option reltol=1e-5 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(clk) v(decision) v(stair)
op
let follower = v(out) - v(vref)
let follower_mv = follower*1e3
echo "follower_offset_mv = $&follower_mv"
alter voff dc = $&follower
tran 10n 21.2u 0 20n
let clk = v(clk)
let decision = v(decision)
let stair = v(stair)
wrdata kick.txt clk decision stair
.endc
.end
