# layout/build_cell.tcl -- draw one entropy cell in Magic and write its GDS.
# Run by layout/layout.tcl (lay::build):
#   RASTAB_CELL=nor RASTAB_LAYOUT_DIR=<dir> magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build_cell.tcl
#
# Writes into <dir> (emptied first): <subckt>.mag and the generated devices,
# the Magic drc(full) report of the drawn database (drc.txt), <subckt>.gds, its
# LEF view <subckt>.lef and
# result.tcl (drawn area and box, DRC count, the drawing's geometry), written
# last, so that a run that stopped leaves no result. Everything that is signed
# off (DRC, LVS, R+C extraction) is done on the GDS read back
# (layout/readback.tcl, layout/pex.tcl).

set here [file dirname [file normalize [info script]]]
source [file join $here .. spec spec.tcl]
source [file join $here lib.tcl]
set S [spec::load]
set cell $::env(RASTAB_CELL)
if {![dict exists $S cells $cell]} { puts stderr "no cell '$cell' in the spec"; quit -noprompt }
set sub [dict get $S cells $cell subckt]
set kind [dict get $S cells $cell kind]
set out $::env(RASTAB_LAYOUT_DIR)
# a fresh directory: no stale generated devices or results
file delete -force $out
file mkdir $out
cd $out

# gencell devices are written beside the cell
load $sub -silent
cellname writeable $sub true
box position 0 0
snap internal
# the cell's drawing (spec key layout): namespace <kind>, proc draw
source [file join $spec::root [dict get $S cells $cell layout]]
set geo [${kind}::draw $S $cell]
# port order as in the schematic subcircuit (README: pins)
set i 1
foreach p [L::port_order $kind] { port $p index $i; incr i }
select top cell
set bb [box values]
save $sub
writeall force

# DRC of the drawn database, full style (the GDS is checked again when read back)
drc style drc(full)
lassign [L::drc_errors] ndrc why
L::drc_report drc.txt $ndrc $why

gds write $sub.gds
# the LEF view (an abstract of the drawing: pins, obstructions, size)
lef write $sub.lef

set area [expr {([lindex $bb 2] - [lindex $bb 0]) * ([lindex $bb 3] - [lindex $bb 1]) * 0.005 * 0.005}]
L::write_result result.tcl [dict create cell $cell subckt $sub area $area drc $ndrc \
    bbox [lmap v $bb {expr {$v * 0.005}}] geometry $geo]
puts "LAYOUT $cell area [format %.2f $area] um^2, magic drc errors $ndrc"
quit -noprompt
