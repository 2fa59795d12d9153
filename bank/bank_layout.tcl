# bank/bank_layout.tcl -- draw the bank in Magic from the plan of
# bank/bank_plan.tcl, check it and write its views. Run by bank/bank_build.tcl:
#   RASTAB_BANK_DIR=<dir> magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc bank/bank_layout.tcl
#
# Reads <dir>/plan.tcl (the plan) and writes into <dir>: <name>.mag, .gds,
# drc.txt (Magic full DRC), <name>.lvs.spice (hierarchical, for netgen),
# <name>.pex.spice (flat R+C), <name>.lef, result.tcl. The standard cells are
# read in place from $PDK_ROOT (addpath), the entropy cell from its own build
# directory; neither is copied.

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout lib.tcl]
set dir $::env(RASTAB_BANK_DIR)
set fh [open [file join $dir plan.tcl]]; set plan [read $fh]; close $fh
set name [dict get $plan name]
cd $dir
addpath [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
addpath [dict get $plan celldir]

# start from nothing: no earlier drawing of the bank is read back
file delete -force $name.mag ${name}_flat.mag
load $name -silent
cellname writeable $name true
snap internal
box position 0 0

foreach i [dict get $plan insts] {
    lassign $i inst master x y orient
    box position 0 0
    getcell $master child 0 0 parent [L::u $x] [L::u $y]
    identify $inst
    if {$orient eq "FN"} { sideways }
}
select clear
set lmap {li1 li1 mcon mcon met1 metal1 via via met2 metal2 via2 via2 met3 metal3}
foreach s [dict get $plan shapes] {
    lassign $s layer x0 y0 x1 y1
    L::rect [dict get $lmap $layer] $x0 $y0 $x1 $y1
}
set idx 1
foreach l [dict get $plan labels] {
    lassign $l net layer x0 y0 x1 y1 port
    if {$port} {
        L::pin $net [dict get $lmap $layer] $x0 $y0 $x1 $y1 $idx
        incr idx
    } else {
        L::netlabel $net [dict get $lmap $layer] $x0 $y0 $x1 $y1
    }
}
# optional planted fault: a Tcl file of drawing commands
if {[info exists ::env(RASTAB_LAYOUT_FAULT)] && $::env(RASTAB_LAYOUT_FAULT) ne ""} {
    source $::env(RASTAB_LAYOUT_FAULT)
}
select top cell
set bb [box values]
save $name

drc style drc(full)
lassign [L::drc_errors] ndrc why
set fh [open drc.txt w]
puts $fh "magic drc(full) errors: $ndrc"
foreach {msg boxes} $why {
    puts $fh "[llength $boxes]  $msg"
    foreach b [lrange $boxes 0 4] { puts $fh "    at [lmap v $b {expr {$v * 0.005}}] um" }
}
close $fh

gds write $name.gds

L::lvs_netlist $name

set area [expr {([lindex $bb 2] - [lindex $bb 0]) * ([lindex $bb 3] - [lindex $bb 1]) * 0.005 * 0.005}]
set fh [open result.tcl w]
puts $fh [dict create name $name area $area drc $ndrc bbox [lmap v $bb {expr {$v * 0.005}}]]
close $fh

lef write $name.lef -hide

if {![info exists ::env(RASTAB_BANK_NOPEX)] || !$::env(RASTAB_BANK_NOPEX)} {
    # R+C extraction of the whole bank (flat)
    L::pex $name
}
puts "BANK $name area [format %.1f $area] um^2, magic drc errors $ndrc"
quit -noprompt
