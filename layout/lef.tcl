# magic -dnull -noconsole -rcfile sky130A.magicrc layout/lef.tcl, with CELL, GDS and LEF in the environment
gds readonly true
gds read $env(GDS)
load $env(CELL)
select top cell

# the port labels of the GDS become pins, and every other shape an obstruction
port makeall
lef write $env(LEF) -hide
quit -noprompt
