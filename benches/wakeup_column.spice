* the column through a wake-up, with the trim logic and every pixel held in reset
.subckt bench_wakeup_column vdda vccd vss vref_src vpix out vref wake ready clip
+ search trim0 trim1 trim2 trim3 trim4 cmp_clk cmp

* column under test
* first of the instances, so that it takes the same mismatch draws as in bench_column. no pixel
* leaves reset, so one kit buffer holds all the select lines low and one all the reset lines high
xcol vdda vccd vss vref vpix out diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low
+ prst_high prst_high prst_high prst_high prst_high prst_high prst_high prst_high prst_high prst_high prst_high prst_high prst_high prst_high prst_high prst_high
+ pd amp_rst search cmp_clk swap trim0 trim1 trim2 trim3 trim4 cmp hawcol_column
xbsel vss vss vss vccd vccd sel_low sky130_fd_sc_hd__buf_2
xbprst vccd vss vss vccd vccd prst_high sky130_fd_sc_hd__buf_2
xpd0 diode0 vss bench_photodiode
xpd1 diode1 vss bench_photodiode
xpd2 diode2 vss bench_photodiode
xpd3 diode3 vss bench_photodiode
xpd4 diode4 vss bench_photodiode
xpd5 diode5 vss bench_photodiode
xpd6 diode6 vss bench_photodiode
xpd7 diode7 vss bench_photodiode
xpd8 diode8 vss bench_photodiode
xpd9 diode9 vss bench_photodiode
xpd10 diode10 vss bench_photodiode
xpd11 diode11 vss bench_photodiode
xpd12 diode12 vss bench_photodiode
xpd13 diode13 vss bench_photodiode
xpd14 diode14 vss bench_photodiode
xpd15 diode15 vss bench_photodiode

* reference through its source impedance
rref vref_src vref 1k

* column adc sampling capacitor
* 15.7 um square mim, 0.5 pF
xcadc out vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* trim logic, 10 MHz clock, the imager's reset request held high
vclk clk vss pulse(0 {vccd} 50n 2n 2n 48n 100n)
vrstn rst_n vss pwl(0 0 300n 0 305n {vccd})
xbrstin vccd vss vss vccd vccd rst_in sky130_fd_sc_hd__buf_2
xctrl vccd vss clk rst_n wake rst_in cmp pd amp_rst search cmp_clk swap
+ trim0 trim1 trim2 trim3 trim4 ready clip bench_ctrl
.ends
