# layout/pex.tcl -- R+C extraction of a written GDS, read back into a fresh
# Magic, in a process of its own (a layout that makes Magic stop here fails
# the extraction gate alone). Run by layout/layout.tcl (lay::pex):
#   RASTAB_DIR=<dir> RASTAB_TOP=<cell> magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pex.tcl
#
# Reads <dir>/<top>.gds in <dir>/pex/ and writes <dir>/<top>.pex.spice (the
# flattened <top>_flat with coupling capacitance and the resistance of every
# signal net, layout/lib.tcl L::pex), then <dir>/pex_done.tcl.
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
set dir $::env(RASTAB_DIR)
set top $::env(RASTAB_TOP)
L::read_gds $dir $top pex [list $top.pex.spice pex_done.tcl]
L::pex $top
file rename -force $top.pex.spice [file join $dir $top.pex.spice]
L::write_result [file join $dir pex_done.tcl] [dict create top $top netlist [file join $dir $top.pex.spice]]
puts "PEX $top done"
quit -noprompt
