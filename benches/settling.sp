hawcol charge-transfer settling of a 0.5 V pixel step
.include $ROOT/benches/lib/rig_top.spice

vtrim_hi trim_hi 0 {vccd}
vpd pd 0 0
vclk cmp_clk 0 0
vswap swap 0 0
* pixel 0 leaves reset at 0.5 us and 10 fC take its diode from 0.5 V to near 0 V. its prst falls to 0 V
* rather than to v_ab, so that the anti-blooming clamp of the reset switch does not shrink the 0.5 V step
vprst prst_drv 0 pwl(0 {vccd} 0.5u {vccd} 0.505u 0)
* amplifier reset released at 1.8 us, then the select edge at the row driver input at 2 us
vrst amp_rst 0 pwl(0 {vccd} 1.8u {vccd} 1.805u 0)
vsel sel_drv 0 pwl(0 0 2u 0 2.005u {vccd})
xcol vdda vccd 0 vref_src vpix out vref pd amp_rst cmp_clk swap 0 0 0 0 trim_hi
+ sel_drv prst_drv cmp bench_column_static iph=10n ton=0.6u tlen=0.98u prst_low=0

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(sel_drv)
tran 1n 5u
let out = v(out)
let sel_drv = v(sel_drv)
wrdata settling.txt out sel_drv
.endc
.end
