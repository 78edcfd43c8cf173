* shared bench top: supplies, reference, pixel supply and the column rig's parts
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/ctrl_cosim.spice
.include $ROOT/benches/lib/column_rig.spice
.include $ROOT/cells/hawcol_core.spice
.include $ROOT/cells/hawcol_column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdda 0 {vdd}
vvccd vccd 0 {vccd}
vvref vref_src 0 0.5
* pixel reset supply through its own source impedance
vvpix vpix_src 0 0.5
rpix vpix_src vpix 100
