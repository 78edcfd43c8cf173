hawcol charge-transfer settling with lit neighbours
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/cells/hawcol_core.spice
.include $ROOT/cells/hawcol_column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdda 0 {vdd}
vvccd vccd 0 {vccd}
vvref vref_src 0 0.5
rref vref_src vref 1k
vvpix vpix_src 0 0.5
rpix vpix_src vpix 100

* logic pins of the column, trim code 16
vpd pd 0 0
vclk cmp_clk 0 0
vswap swap 0 0
vtrim_hi trim_hi 0 {vccd}

* global exposure: every pixel leaves reset at 0.5 us and 10 fC take each diode near 0 V
vprst prst_drv 0 pwl(0 {vccd} 0.5u {vccd} 0.505u 0)
* amplifier reset released at 1.8 us, then pixel 0 selected at 2 us, the others stay unselected
vrst amp_rst 0 pwl(0 {vccd} 1.8u {vccd} 1.805u 0)
vsel sel_drv 0 pwl(0 0 2u 0 2.005u {vccd})
vsel_off sel_off_drv 0 0
xbsel sel_drv 0 0 vccd vccd sel0 sky130_fd_sc_hd__buf_2
xbsel_off sel_off_drv 0 0 vccd vccd sel_off sky130_fd_sc_hd__buf_2
xbprst0 prst_drv 0 0 vccd vccd prst0 sky130_fd_sc_hd__buf_2
xbprst1 prst_drv 0 0 vccd vccd prst1 sky130_fd_sc_hd__buf_2
xbprst2 prst_drv 0 0 vccd vccd prst2 sky130_fd_sc_hd__buf_2
xbprst3 prst_drv 0 0 vccd vccd prst3 sky130_fd_sc_hd__buf_2
xbprst4 prst_drv 0 0 vccd vccd prst4 sky130_fd_sc_hd__buf_2
xbprst5 prst_drv 0 0 vccd vccd prst5 sky130_fd_sc_hd__buf_2
xbprst6 prst_drv 0 0 vccd vccd prst6 sky130_fd_sc_hd__buf_2
xbprst7 prst_drv 0 0 vccd vccd prst7 sky130_fd_sc_hd__buf_2
xbprst8 prst_drv 0 0 vccd vccd prst8 sky130_fd_sc_hd__buf_2
xbprst9 prst_drv 0 0 vccd vccd prst9 sky130_fd_sc_hd__buf_2
xbprst10 prst_drv 0 0 vccd vccd prst10 sky130_fd_sc_hd__buf_2
xbprst11 prst_drv 0 0 vccd vccd prst11 sky130_fd_sc_hd__buf_2
xbprst12 prst_drv 0 0 vccd vccd prst12 sky130_fd_sc_hd__buf_2
xbprst13 prst_drv 0 0 vccd vccd prst13 sky130_fd_sc_hd__buf_2
xbprst14 prst_drv 0 0 vccd vccd prst14 sky130_fd_sc_hd__buf_2
xbprst15 prst_drv 0 0 vccd vccd prst15 sky130_fd_sc_hd__buf_2

* photodiodes, all lit alike
xpd0 diode0 0 bench_photodiode iph=10n ton=0.6u tlen=0.98u
xpd1 diode1 0 bench_photodiode iph=10n ton=0.6u tlen=0.98u
xpd2 diode2 0 bench_photodiode iph=10n ton=0.6u tlen=0.98u
xpd3 diode3 0 bench_photodiode iph=10n ton=0.6u tlen=0.98u
xpd4 diode4 0 bench_photodiode iph=10n ton=0.6u tlen=0.98u
xpd5 diode5 0 bench_photodiode iph=10n ton=0.6u tlen=0.98u
xpd6 diode6 0 bench_photodiode iph=10n ton=0.6u tlen=0.98u
xpd7 diode7 0 bench_photodiode iph=10n ton=0.6u tlen=0.98u
xpd8 diode8 0 bench_photodiode iph=10n ton=0.6u tlen=0.98u
xpd9 diode9 0 bench_photodiode iph=10n ton=0.6u tlen=0.98u
xpd10 diode10 0 bench_photodiode iph=10n ton=0.6u tlen=0.98u
xpd11 diode11 0 bench_photodiode iph=10n ton=0.6u tlen=0.98u
xpd12 diode12 0 bench_photodiode iph=10n ton=0.6u tlen=0.98u
xpd13 diode13 0 bench_photodiode iph=10n ton=0.6u tlen=0.98u
xpd14 diode14 0 bench_photodiode iph=10n ton=0.6u tlen=0.98u
xpd15 diode15 0 bench_photodiode iph=10n ton=0.6u tlen=0.98u

* column with its adc sampling capacitor
xcol vdda vccd 0 vref vpix out diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ sel0 sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off
+ prst0 prst1 prst2 prst3 prst4 prst5 prst6 prst7 prst8 prst9 prst10 prst11 prst12 prst13 prst14 prst15
+ pd amp_rst cmp_clk swap 0 0 0 0 trim_hi cmp hawcol_column
xcadc out 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(sel_drv)
tran 1n 5u
let out = v(out)
let sel_drv = v(sel_drv)
wrdata settling.txt out sel_drv
.endc
.end
