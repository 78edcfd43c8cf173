.subckt hawcol_column vdda vccd vss vref vpix out
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7
+ diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ prst0 prst1 prst2 prst3 prst4 prst5 prst6 prst7
+ prst8 prst9 prst10 prst11 prst12 prst13 prst14 prst15
+ pd amp_rst search cmp_clk swap trim0 trim1 trim2 trim3 trim4 cmp

* pixel pairs
xpair0 col sel0 sel1 prst0 prst1 vpix diode0 diode1 vss hawcol_pixel_pair
xpair1 col sel2 sel3 prst2 prst3 vpix diode2 diode3 vss hawcol_pixel_pair
xpair2 col sel4 sel5 prst4 prst5 vpix diode4 diode5 vss hawcol_pixel_pair
xpair3 col sel6 sel7 prst6 prst7 vpix diode6 diode7 vss hawcol_pixel_pair
xpair4 col sel8 sel9 prst8 prst9 vpix diode8 diode9 vss hawcol_pixel_pair
xpair5 col sel10 sel11 prst10 prst11 vpix diode10 diode11 vss hawcol_pixel_pair
xpair6 col sel12 sel13 prst12 prst13 vpix diode12 diode13 vss hawcol_pixel_pair
xpair7 col sel14 sel15 prst14 prst15 vpix diode14 diode15 vss hawcol_pixel_pair

* column wire
* estimated wire load of the 16-pixel column line, not a drawn capacitor
cwire col vss 0.2p

* readout core and comparator
xcore vdda vss pd_a vref col out amp_rst_a search_a trim0_a trim1_a trim2_a trim3_a trim4_a hawcol_core
xcomp vdda vss cmp_clk_a swap_a out vref cmp_q hawcol_comp

* interface buffers
* on the logic supply vccd, so their leakage stays out of the analog power-down current
xbpd pd vss vss vccd vccd pd_a sky130_fd_sc_hd__buf_2
xbrst amp_rst vss vss vccd vccd amp_rst_a sky130_fd_sc_hd__buf_2
xbsearch search vss vss vccd vccd search_a sky130_fd_sc_hd__buf_2
xbclk cmp_clk vss vss vccd vccd cmp_clk_a sky130_fd_sc_hd__buf_2
xbswap swap vss vss vccd vccd swap_a sky130_fd_sc_hd__buf_2
xbt0 trim0 vss vss vccd vccd trim0_a sky130_fd_sc_hd__buf_2
xbt1 trim1 vss vss vccd vccd trim1_a sky130_fd_sc_hd__buf_2
xbt2 trim2 vss vss vccd vccd trim2_a sky130_fd_sc_hd__buf_2
xbt3 trim3 vss vss vccd vccd trim3_a sky130_fd_sc_hd__buf_2
xbt4 trim4 vss vss vccd vccd trim4_a sky130_fd_sc_hd__buf_2
xbcmp cmp_q vss vss vccd vccd cmp sky130_fd_sc_hd__buf_2
.ends
