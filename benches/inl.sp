hawcol integral nonlinearity over the 0.8 V swing
.include $ROOT/benches/lib/rig_top.spice

* reset level 0.45 V, so the 0.5 V endpoint lies past the lag that builds up at the start of the ramp
vref_low vref_low 0 0.45
vtrim_hi trim_hi 0 {vccd}
vpd pd 0 0
vclk cmp_clk 0 0
vswap swap 0 0
* amplifier reset released at 2 us, pixel 0 selected from 1 us
vrst amp_rst 0 pwl(0 {vccd} 2u {vccd} 2.005u 0)
vsel sel_drv 0 pwl(0 0 1u 0 1.005u {vccd})
vprst prst_drv 0 pwl(0 {vccd} 0.9u {vccd} 0.905u 0)
* 1.5 nA from 2.5 us: 75 mV/us on 20 fF, and 0.95 V by 17.5 us on the 23.7 fF of slow_cold
xcol vdda vccd 0 vref_low vpix out vref pd amp_rst cmp_clk swap 0 0 0 0 trim_hi
+ sel_drv prst_drv cmp bench_column_static iph=1.5n ton=2.5u tlen=20u

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(v.xcol.vmeter0)
tran 5n 17.5u
let iph = i(v.xcol.vmeter0)
let out = v(out)
wrdata inl.txt out iph
.endc
.end
