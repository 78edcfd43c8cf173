hawcol wake-up calibration, offset before trim and residual
.include $ROOT/benches/lib/rig_top.spice

* wake at 1 us, held high
vwake wake 0 pwl(0 0 1u 0 1.005u {vccd})
xrig vdda vccd 0 vref_src vpix out vref wake ready clip strobe_reset strobe_sample
+ trim0 trim1 trim2 trim3 trim4 amp_rst cmp_clk cmp bench_column t0=100u tpix=4u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vccd) v(out) v(vref) v(cmp_clk) v(ready) v(clip) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
tran 2n 12u
let out = v(out)
let vref = v(vref)
let cmp_clk = v(cmp_clk)
let ready = v(ready)
let trim0 = v(trim0)
let trim1 = v(trim1)
let trim2 = v(trim2)
let trim3 = v(trim3)
let trim4 = v(trim4)
wrdata calibration.txt out vref cmp_clk ready trim0 trim1 trim2 trim3 trim4
let half = 0.5*v(vccd)[0]
let code = (v(trim4)[length(time)-1] gt half)*16 + (v(trim3)[length(time)-1] gt half)*8 + (v(trim2)[length(time)-1] gt half)*4 + (v(trim1)[length(time)-1] gt half)*2 + (v(trim0)[length(time)-1] gt half)
let clipped = v(clip)[length(time)-1] gt half
echo "code = $&code"
echo "clip = $&clipped"
.endc
.end
