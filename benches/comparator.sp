comparator decisions against known offsets, direct and exchanged
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdda vdda 0 {vdd}
vvccd vccd 0 {vccd}

* reference through 1 kOhm
vreference reference 0 0.5
rreference reference inn 1k

* amplifier output stand-in, 300 Ohm closed-loop output impedance
* offsets +0.5, -0.5, -0.5, +0.5, +1, -1, -1, +1, +5, -5, -5, +5 mV, three decisions each
vsignal signal 0 pwl(0 0.5005 650n 0.5005 651n 0.4995 1850n 0.4995 1851n 0.5005
+ 2450n 0.5005 2451n 0.5010 3050n 0.5010 3051n 0.4990 4250n 0.4990 4251n 0.5010
+ 4850n 0.5010 4851n 0.5050 5450n 0.5050 5451n 0.4950 6650n 0.4950 6651n 0.5050)
rsignal signal inp 300
xadcload inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* clock, 36 decisions of 100 ns high, then idle
vclock clockdrive 0 pulse(0 {vccd} 100n 1n 1n 99n 200n 36)
xclockbuffer clockdrive 0 0 vccd vccd clk sky130_fd_sc_hd__buf_2

* swap low, low, high, high per block of three decisions
vswap swapdrive 0 pulse(0 {vccd} 1250n 1n 1n 1199n 2400n 3)
xswapbuffer swapdrive 0 0 vccd vccd swap sky130_fd_sc_hd__buf_2

xdut vdda 0 clk swap inp inn q hawcol_comp

* next stage, a logic input
xqload q 0 0 vccd vccd qbuffered sky130_fd_sc_hd__buf_2

* default reltol of 1e-3 is 0.5 mV on the inputs, above the overdrive
.option reltol=1e-5 vntol=1e-8 klu

.control
set num_threads=1
save clk q swap signal reference vvdda#branch
tran 0.1n 12u 0 0.5n

* decisions for the python counter
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata comparator.txt v(clk) v(q) v(swap) v(signal) v(reference)

* clk low after settling, and clk high once decided
meas tran idle avg vvdda#branch from=11u to=12u > measure.log
meas tran decided avg vvdda#branch from=7170n to=7190n >> measure.log
let leakage_ua = abs(idle)*1e6
let decided_ua = abs(decided)*1e6
echo "leakage_ua = $&leakage_ua"
echo "decided_ua = $&decided_ua"
.endc
.end
