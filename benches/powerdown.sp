hawcol analog supply current in power-down
.include $ROOT/benches/lib/rig_top.spice

vtrim_hi trim_hi 0 {vccd}
vpd pd 0 {vccd}
vrst amp_rst 0 {vccd}
vclk cmp_clk 0 0
vswap swap 0 0
vsel sel_drv 0 0
vprst prst_drv 0 {vccd}
xcol vdda vccd 0 vref_src vpix out vref pd amp_rst cmp_clk swap 0 0 0 0 trim_hi
+ sel_drv prst_drv cmp bench_column_static

.control
set num_threads=1
save i(vvdd)
tran 10n 20u
meas tran idd avg i(vvdd) from=15u to=20u
let idd_ua = abs(idd)*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
