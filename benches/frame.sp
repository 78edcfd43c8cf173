hawcol 16-pixel frame in direct integration after wake-up calibration
.include $ROOT/benches/lib/rig_top.spice

* wake at 1 us; pixel windows of 3.2 us from 11 us
* odd pixels lit at 0.75 of the full-scale photocurrent, even pixels dark
vwake wake 0 pwl(0 0 1u 0 1.005u {vccd})
xrig vdda vccd 0 vref_src vpix out vref wake ready clip strobe_reset strobe_sample
+ trim0 trim1 trim2 trim3 trim4 amp_rst cmp_clk cmp bench_column t0=11u
+ light1=0.75 light3=0.75 light5=0.75 light7=0.75 light9=0.75 light11=0.75 light13=0.75 light15=0.75

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vccd) v(xrig.xcol.amp_rst_a) v(strobe_reset) v(strobe_sample) i(v.xrig.vmeter0) i(v.xrig.vmeter1) i(v.xrig.vmeter2) i(v.xrig.vmeter3) i(v.xrig.vmeter4) i(v.xrig.vmeter5) i(v.xrig.vmeter6) i(v.xrig.vmeter7) i(v.xrig.vmeter8) i(v.xrig.vmeter9) i(v.xrig.vmeter10) i(v.xrig.vmeter11) i(v.xrig.vmeter12) i(v.xrig.vmeter13) i(v.xrig.vmeter14) i(v.xrig.vmeter15)
* a 20 ns largest step: the cosimulation wrapper takes each clock edge once at any step, and at
* tt every pixel's error agreed within 0.01 mV with a 2 ns step
tran 10n 62.2u 0 20n
let iph0 = i(v.xrig.vmeter0)
let iph1 = i(v.xrig.vmeter1)
let iph2 = i(v.xrig.vmeter2)
let iph3 = i(v.xrig.vmeter3)
let iph4 = i(v.xrig.vmeter4)
let iph5 = i(v.xrig.vmeter5)
let iph6 = i(v.xrig.vmeter6)
let iph7 = i(v.xrig.vmeter7)
let iph8 = i(v.xrig.vmeter8)
let iph9 = i(v.xrig.vmeter9)
let iph10 = i(v.xrig.vmeter10)
let iph11 = i(v.xrig.vmeter11)
let iph12 = i(v.xrig.vmeter12)
let iph13 = i(v.xrig.vmeter13)
let iph14 = i(v.xrig.vmeter14)
let iph15 = i(v.xrig.vmeter15)
let out = v(out)
let amp_rst = v(xrig.xcol.amp_rst_a)/v(vccd)
let strobe_reset = v(strobe_reset)
let strobe_sample = v(strobe_sample)
wrdata readout.txt out amp_rst strobe_reset strobe_sample iph0 iph1 iph2 iph3 iph4 iph5 iph6 iph7 iph8 iph9 iph10 iph11 iph12 iph13 iph14 iph15
.endc
.end
