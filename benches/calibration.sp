hawcol wake-up calibration, offset before trim and residual
.include $ROOT/benches/lib/rig_top.spice
.include $ROOT/benches/wakeup_column.spice

* wake at 1 us, held high
vwake wake 0 pwl(0 0 1u 0 1.005u {vccd})
xwake vdda vccd 0 vref_src vpix out vref wake ready clip search trim0 trim1 trim2 trim3 trim4 cmp_clk cmp
+ bench_wakeup_column

* at the default reltol of 1e-3 the comparator's decision at a small overdrive followed the
* integration error, which the exchange of its inputs does not cancel, and at 1e-4 decisions within about
* 1 mV of the turn at fast_hot still did; at 1e-5 they turn once (doc/notes/calibration_residual.md)
.option reltol=1e-5 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the run ends once ready has risen and the residual window has passed. the first stop is
* breakpoint 1, ahead of the saves, so that it alone is deleted before the run resumes
stop when v(ready) > 1
save v(vccd) v(out) v(vref) v(search) v(cmp_clk) v(cmp) v(ready) v(clip) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
tran 10n 14u 0 20n
let ready_time = time[length(time)-1]
let end_time = ready_time + 1.55u
delete 1
stop when time > $&end_time
resume

let out = v(out)
let vref = v(vref)
let search = v(search)
let cmp_clk = v(cmp_clk)
let cmp = v(cmp)
let ready = v(ready)
let trim0 = v(trim0)
let trim1 = v(trim1)
let trim2 = v(trim2)
let trim3 = v(trim3)
let trim4 = v(trim4)
wrdata calibration.txt out vref search cmp_clk cmp ready trim0 trim1 trim2 trim3 trim4
let half = 0.5*v(vccd)[0]
let clipped = v(clip)[length(time)-1] gt half
echo "clip = $&clipped"
.endc
.end
