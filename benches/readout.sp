hawcol four-pixel readout in direct integration after wake-up calibration
.include $ROOT/benches/lib/rig_top.spice

* wake at 1 us; pixel windows of 3.2 us from 11 us
* pixels at full scale, dark, half and quarter of the full-scale photocurrent
vwake wake 0 pwl(0 0 1u 0 1.005u {vccd})
xrig vdda vccd 0 vref_src vpix out vref wake ready clip strobe_reset strobe_sample
+ trim0 trim1 trim2 trim3 trim4 amp_rst cmp_clk cmp bench_column t0=11u
+ light0=1 light1=0 light2=0.5 light3=0.25

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vccd) v(xrig.xcol.amp_rst_a) v(strobe_reset) v(strobe_sample) i(v.xrig.vmeter0) i(v.xrig.vmeter1) i(v.xrig.vmeter2) i(v.xrig.vmeter3)
* a 20 ns largest step: the cosimulation wrapper takes each clock edge once at any step, and at
* tt every pixel's error agreed within 0.01 mV with a 2 ns step
tran 10n 23.8u 0 20n
let iph0 = i(v.xrig.vmeter0)
let iph1 = i(v.xrig.vmeter1)
let iph2 = i(v.xrig.vmeter2)
let iph3 = i(v.xrig.vmeter3)
let out = v(out)
let amp_rst = v(xrig.xcol.amp_rst_a)/v(vccd)
let strobe_reset = v(strobe_reset)
let strobe_sample = v(strobe_sample)
wrdata readout.txt out amp_rst strobe_reset strobe_sample iph0 iph1 iph2 iph3
.endc
.end
