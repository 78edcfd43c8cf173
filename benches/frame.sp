hawcol 16-pixel frame in direct integration after wake-up calibration
.include $ROOT/benches/lib/rig_top.spice

* wake at 1 us; pixel windows of 4 us from 11 us
* lit pixels: 5.94 nA for 2.02 us, 12.0 fC, 0.6 V on 20 fF
vwake wake 0 pwl(0 0 1u 0 1.005u {vccd})
xrig vdda vccd 0 vref_src vpix out vref wake ready clip strobe_reset strobe_sample
+ trim0 trim1 trim2 trim3 trim4 amp_rst cmp_clk cmp bench_column t0=11u tpix=4u
+ iph1=5.94n iph3=5.94n iph5=5.94n iph7=5.94n iph9=5.94n iph11=5.94n iph13=5.94n iph15=5.94n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(strobe_reset) v(strobe_sample) i(v.xrig.vmeter0) i(v.xrig.vmeter1) i(v.xrig.vmeter2) i(v.xrig.vmeter3) i(v.xrig.vmeter4) i(v.xrig.vmeter5) i(v.xrig.vmeter6) i(v.xrig.vmeter7) i(v.xrig.vmeter8) i(v.xrig.vmeter9) i(v.xrig.vmeter10) i(v.xrig.vmeter11) i(v.xrig.vmeter12) i(v.xrig.vmeter13) i(v.xrig.vmeter14) i(v.xrig.vmeter15)
tran 2n 75u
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
let strobe_reset = v(strobe_reset)
let strobe_sample = v(strobe_sample)
wrdata readout.txt out strobe_reset strobe_sample iph0 iph1 iph2 iph3 iph4 iph5 iph6 iph7 iph8 iph9 iph10 iph11 iph12 iph13 iph14 iph15
.endc
.end
