hawcol trim logic through d_cosim, one wake-up against a fixed offset
.include $ROOT/benches/lib/ctrl_cosim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* stand-in offsets, expected code 22 (10110), or 13 with the bus reversed
.param vos_amp=12.3m vos_cmp=3m lsb=2m
.csparam vos_amp={vos_amp}
.csparam vos_cmp={vos_cmp}
.csparam lsb={lsb}

vvccd vccd 0 {vccd}
vvref vref_src 0 0.5
rref vref_src vref 1k

* clock, reset and wake drives
vclk clk_drv 0 pulse(0 {vccd} 50n 2n 2n 48n 100n)
vrstn rst_n_drv 0 pwl(0 0 300n 0 305n {vccd})
vwake wake_drv 0 pwl(0 0 1u 0 1.005u {vccd})
xbclk clk_drv 0 0 vccd vccd clk sky130_fd_sc_hd__buf_2
xbrstn rst_n_drv 0 0 vccd vccd rst_n sky130_fd_sc_hd__buf_2
xbwake wake_drv 0 0 vccd vccd wake sky130_fd_sc_hd__buf_2
xbrstin 0 0 0 vccd vccd rst_in sky130_fd_sc_hd__buf_2

xctrl vccd 0 clk rst_n wake rst_in cmp pd amp_rst search cmp_clk swap
+ trim0 trim1 trim2 trim3 trim4 ready clip bench_ctrl

* logic outputs to analog pins
xbpd pd 0 0 vccd vccd pd_a sky130_fd_sc_hd__buf_2
xbswap swap 0 0 vccd vccd swap_a sky130_fd_sc_hd__buf_2
xbclkc cmp_clk 0 0 vccd vccd cmp_clk_a sky130_fd_sc_hd__buf_2
xbt0 trim0 0 0 vccd vccd trim0_a sky130_fd_sc_hd__buf_2
xbt1 trim1 0 0 vccd vccd trim1_a sky130_fd_sc_hd__buf_2
xbt2 trim2 0 0 vccd vccd trim2_a sky130_fd_sc_hd__buf_2
xbt3 trim3 0 0 vccd vccd trim3_a sky130_fd_sc_hd__buf_2
xbt4 trim4 0 0 vccd vccd trim4_a sky130_fd_sc_hd__buf_2

* bench-only stand-in, outside the ip: a follower whose output falls one lsb a code
bamp amp_ideal 0 v = v(vref) + vos_amp - lsb*(u(v(trim0_a)-0.5*vccd) + 2*u(v(trim1_a)-0.5*vccd)
+ + 4*u(v(trim2_a)-0.5*vccd) + 8*u(v(trim3_a)-0.5*vccd) + 16*u(v(trim4_a)-0.5*vccd) - 16)
ramp amp_ideal amp_out 1k
camp amp_out 0 50p

* bench-only stand-in comparator, inputs exchanged by swap, offset at its own inputs
bcmp cmp_ideal 0 v = 0.5*vccd*(1 + tanh(((1 - v(swap_a)/vccd)*(v(amp_out) - v(vref))
+ + v(swap_a)/vccd*(v(vref) - v(amp_out)) + vos_cmp)/0.2m))
rcmp cmp_ideal cmp_slow 1k
ccmp cmp_slow 0 10p
xbcmp cmp_slow 0 0 vccd vccd cmp sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vccd) v(wake) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(pd) v(swap) v(cmp_clk) v(amp_out) v(vref) v(clip)
tran 1n 11u

let half = 0.5*v(vccd)[0]
meas tran t_wake when v(wake)=half rise=1
meas tran t_ready when v(ready)=half rise=1
let ready_us = (t_ready - t_wake)*1e6
echo "ready_us = $&ready_us"

let last = length(v(ready)) - 1
let code = (v(trim0)[last] gt half) + 2*(v(trim1)[last] gt half) + 4*(v(trim2)[last] gt half)
let code = code + 8*(v(trim3)[last] gt half) + 16*(v(trim4)[last] gt half)
let clipped = v(clip)[last] gt half
echo "code = $&code"
echo "clip = $&clipped"

* expected code from the search rules, independent of the logic
let first = 0
let step = 16
while step >= 1
  if vos_amp - lsb*(first + step - 16) + vos_cmp gt 0
    let first = first + step
  end
  let step = step/2
end
let second = 0
let step = 16
while step >= 1
  if vos_amp - lsb*(second + step - 16) - vos_cmp gt 0
    let second = second + step
  end
  let step = step/2
end
let expected = floor((first + second + 1)/2)
echo "code_expected = $&expected"
let code_ok = (code eq expected) & (v(ready)[last] gt half)
echo "code_ok = $&code_ok"
.endc
.end
