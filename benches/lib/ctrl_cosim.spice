* trim logic in icarus through d_cosim, with analog ports on both sides
.subckt bench_ctrl vccd vss clk rst_n wake rst_in cmp pd amp_rst search cmp_clk swap
+ trim0 trim1 trim2 trim3 trim4 ready clip

* thresholds at 40 and 60 % of vccd
ain [%vd(clk vss) %vd(rst_n vss) %vd(wake vss) %vd(rst_in vss) %vd(cmp vss)]
+ [clk_d rst_n_d wake_d rst_in_d cmp_d] ctrl_in
.model ctrl_in adc_bridge in_low={0.4*vccd} in_high={0.6*vccd}

* buses most significant bit first
actrl [clk_d rst_n_d wake_d rst_in_d cmp_d]
+ [pd_d amp_rst_d search_d cmp_clk_d swap_d trim4_d trim3_d trim2_d trim1_d trim0_d ready_d clip_d] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hawcol_ctrl.vvp"]

* 3 ns edges, sharpened by the kit buffers downstream
aout [pd_d amp_rst_d search_d cmp_clk_d swap_d trim0_d trim1_d trim2_d trim3_d trim4_d ready_d clip_d]
+ [%vd(pd vss) %vd(amp_rst vss) %vd(search vss) %vd(cmp_clk vss) %vd(swap vss) %vd(trim0 vss) %vd(trim1 vss)
+ %vd(trim2 vss) %vd(trim3 vss) %vd(trim4 vss) %vd(ready vss) %vd(clip vss)] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vccd} out_undef={0.5*vccd} t_rise=3n t_fall=3n
.ends
