hawcol direct-integration read of a pixel after an overexposed one
.include $ROOT/benches/lib/rig_top.spice

* wake at 1 us; pixel windows of 3.2 us from 11 us
* pixel 0 at full scale for the gain, pixel 1 at a hundred times full scale, so that out clips and the
* column leaves its virtual ground, then pixel 2 at half of full scale
vwake wake 0 pwl(0 0 1u 0 1.005u {vccd})
xrig vdda vccd 0 vref_src vpix out vref wake ready clip strobe_reset strobe_sample
+ trim0 trim1 trim2 trim3 trim4 amp_rst cmp_clk cmp bench_column t0=11u
+ light0=1 light1=100 light2=0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vccd) v(vdda) v(xrig.xcol.col) v(xrig.xcol.amp_rst_a) v(strobe_reset) v(strobe_sample) i(v.xrig.vmeter0) i(v.xrig.vmeter1) i(v.xrig.vmeter2)
* a largest step of 10 ns lets the overexposed diode cross the step of charge that ngspice's model of the kit
* diode has at 0.1 V of forward bias within one step (doc/notes/photodiode_forward_bias.md). at 2 ns the run
* stopped there at the ss_hot crossing. with the amplifier of 8bc797e the trapezoidal rule stopped there at
* slow_cold at every largest step from 4 to 40 ns, and gear integration crosses it
.option method=gear
tran 2n 20.6u 0 10n
let iph0 = i(v.xrig.vmeter0)
let iph1 = i(v.xrig.vmeter1)
let iph2 = i(v.xrig.vmeter2)
let out = v(out)
let col = v(xrig.xcol.col)
let supply = v(vdda)
let amp_rst = v(xrig.xcol.amp_rst_a)/v(vccd)
let strobe_reset = v(strobe_reset)
let strobe_sample = v(strobe_sample)
wrdata overexposure.txt out col supply amp_rst strobe_reset strobe_sample iph0 iph1 iph2
.endc
.end
