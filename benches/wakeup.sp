hawcol wake-up time from power-down to calibrated and ready
.include $ROOT/benches/lib/rig_top.spice
.include $ROOT/benches/wakeup_column.spice

* wake at 1 us, held high
vwake wake 0 pwl(0 0 1u 0 1.005u {vccd})
xwake vdda vccd 0 vref_src vpix out vref wake ready clip search trim0 trim1 trim2 trim3 trim4 cmp_clk cmp
+ bench_wakeup_column

.option klu

.control
set num_threads=1

* the run stops once ready has risen, and runs past the 20 us limit when it never does
stop when v(ready) > 1
save v(vccd) v(wake) v(ready)
tran 2n 21.1u 0 20n
let half = 0.5*v(vccd)[0]
meas tran t_wake when v(wake)=half rise=1
meas tran t_ready when v(ready)=half rise=1
let wake_time = (t_ready - t_wake)*1e6
echo "wake_us = $&wake_time"
.endc
.end
