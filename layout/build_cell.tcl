# layout/build_cell.tcl -- draw one entropy cell in Magic, check it and write
# its views. Run by layout/layout.tcl:
#   RASTAB_CELL=nor magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build_cell.tcl
#
# Writes into build/layout/<cell>/: <subckt>.mag, .gds, the Magic DRC report
# (drc.txt), the LVS netlist (<subckt>.lvs.spice), the R+C extracted netlist
# (<subckt>.pex.spice) and result.tcl (area, DRC count, pin list).

set here [file dirname [file normalize [info script]]]
source [file join $here .. spec spec.tcl]
source [file join $here lib.tcl]
set S [spec::load]
set cell $::env(RASTAB_CELL)
if {![dict exists $S cells $cell]} { puts stderr "no cell '$cell' in the spec"; quit -noprompt }
set sub [dict get $S cells $cell subckt]
set kind [dict get $S cells $cell kind]
set out [expr {[info exists ::env(RASTAB_LAYOUT_DIR)] ? $::env(RASTAB_LAYOUT_DIR) : [file join $here .. build layout $cell]}]
# a fresh directory: no stale generated devices
file delete -force $out
file mkdir $out
cd $out

# gencell devices are written beside the cell
load $sub -silent
cellname writeable $sub true
box position 0 0
snap internal
# the cell's drawing (spec key layout): namespace <kind>, proc draw
source [file join $here .. [dict get $S cells $cell layout]]
set geo [${kind}::draw $S $cell]
set order [expr {$kind eq "latch" ? {S R Q QN VPWR VGND} : {CLK INA INB Q QN VPWR VGND}}]
# port order as in the schematic subcircuit
set i 1
foreach p $order { port $p index $i; incr i }
# optional planted fault (checks/faults.tcl writes it): a Tcl file of drawing commands
if {[info exists ::env(RASTAB_LAYOUT_FAULT)] && $::env(RASTAB_LAYOUT_FAULT) ne ""} {
    source $::env(RASTAB_LAYOUT_FAULT)
}
select top cell
set bb [box values]
save $sub
writeall force

# DRC, full style
drc style drc(full)
lassign [L::drc_errors] ndrc why
set fh [open drc.txt w]
puts $fh "magic drc(full) errors: $ndrc"
foreach {msg boxes} $why { puts $fh "[llength $boxes]  $msg" }
close $fh

# GDS
gds write $sub.gds

# LVS netlist
L::lvs_netlist $sub

# the results so far (the R+C extraction below may fail on a broken layout)
set area [expr {([lindex $bb 2] - [lindex $bb 0]) * ([lindex $bb 3] - [lindex $bb 1]) * 0.005 * 0.005}]
set fh [open result.tcl w]
puts $fh [dict create cell $cell subckt $sub area $area drc $ndrc \
    bbox [lmap v $bb {expr {$v * 0.005}}] geometry $geo]
close $fh

# R+C extraction (flat)
L::pex $sub

# the geometry of the output nets (Q, QN), for the mirror-symmetry check
foreach net {Q QN} {
    load ${sub}_flat
    select clear
    findlabel $net
    select area metal1
    select net
    select save net_$net
    load net_$net
    save net_$net
}
load $sub

# LEF view of the cell
lef write $sub.lef

puts "LAYOUT $cell area [format %.2f $area] um^2, magic drc errors $ndrc"
quit -noprompt
