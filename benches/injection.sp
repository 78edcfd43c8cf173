hawcol charge injected onto the column at the release, two dark reads with and without it
.include $ROOT/benches/lib/rig_top.spice

rref vref_src vref 1k

* reset released at 2 us and 5 us for 1.8 us, which holds T_pre + T_cds
vpd pd_drv 0 0
vrst rst_drv 0 pwl(0 {vccd} 2u {vccd} 2.005u 0 3.8u 0 3.805u {vccd} 5u {vccd} 5.005u 0 6.8u 0 6.805u {vccd})
vsel sel_drv 0 pwl(0 0 0.5u 0 0.505u {vccd})
vprst prst_drv 0 pwl(0 {vccd} 0.4u {vccd} 0.405u 0)
xbpd pd_drv 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2
xbrst rst_drv 0 0 vccd vccd amp_rst sky130_fd_sc_hd__buf_2
xbsel sel_drv 0 0 vccd vccd sel0 sky130_fd_sc_hd__buf_2
* prst through the row driver's buffer, whose low rail is v_ab behind its source impedance
vvab vab_src 0 {v_ab}
rvab vab_src vab 100
xbprst prst_drv vab 0 vccd vccd prst0 sky130_fd_sc_hd__buf_2
xcore vdda vccd 0 vref vpix col out pd amp_rst sel0 prst0 bench_core_column

* injection: a 0.2 V fall through 1 kOhm onto a 2 um square mim on the column, 5 ns after the
* second release so that the whole charge freezes on the column, as reset noise does
vinj inj_src 0 pwl(0 0.5 5.005u 0.5 5.01u 0.3)
rinj inj_src inj_meter 1k
vinjmeter inj_meter inj 0
xinj inj col sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.option klu
* a 2 mV pedestal is 0.04 fC on cf, and at the default tolerances the time step error
* put up to 6 mV on it
.option reltol=1e-4 trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(amp_rst) v(vccd) i(vinjmeter) i(v.xcore.vmeter0)
tran 1n 6.9u
let out = v(out)
let amp_rst = v(amp_rst)/v(vccd)
let injected = i(vinjmeter)
let dark = i(v.xcore.vmeter0)
wrdata injection.txt out amp_rst injected dark
.endc
.end
