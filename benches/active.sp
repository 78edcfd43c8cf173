hawcol analog supply current while reading a pixel
.include $ROOT/benches/lib/rig_top.spice

vtrim_hi trim_hi 0 {vccd}
vpd pd 0 0
vclk cmp_clk 0 0
vswap swap 0 0
* one direct-integration read of 4 us from 6 us, as in the frame
vprst prst_drv 0 pwl(0 {vccd} 6.1u {vccd} 6.105u 0 9.6u 0 9.605u {vccd})
vsel sel_drv 0 pwl(0 0 6.2u 0 6.205u {vccd} 9.5u {vccd} 9.505u 0)
vrst amp_rst 0 pwl(0 {vccd} 6.8u {vccd} 6.805u 0 9.4u 0 9.405u {vccd})
xcol vdda vccd 0 vref_src vpix out vref pd amp_rst cmp_clk swap 0 0 0 0 trim_hi
+ sel_drv prst_drv cmp bench_column_static iph=5.94n ton=7u tlen=2u

.control
set num_threads=1
save i(vvdd)
tran 5n 10u
meas tran idd avg i(vvdd) from=6u to=10u
let idd_ua = abs(idd)*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
