# bank/bank_layout.tcl -- draw the bank in Magic from the plan of
# bank/bank_plan.tcl and write its GDS. Run by bank/bank_build.tcl:
#   RASTAB_BANK_DIR=<dir> magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc bank/bank_layout.tcl
#
# Reads <dir>/plan.tcl (the plan) and writes into <dir>: <name>.mag, the
# Magic drc(full) report of the drawn database (drc.txt), <name>.gds, the LEF
# view <name>.lef and result.tcl (written last). The standard cells come from
# <dir>/hd/, where bank/bank_build.tcl copied the kit's layouts (nothing is
# written under $PDK_ROOT), the entropy cell from its own build directory.
# DRC, LVS and the R+C extraction are done on the GDS read back
# (layout/readback.tcl, layout/pex.tcl).

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout lib.tcl]
source [file join $here bank_draw.tcl]
set dir $::env(RASTAB_BANK_DIR)
set fh [open [file join $dir plan.tcl]]; set plan [read $fh]; close $fh
set name [dict get $plan name]
cd $dir
# only these two folders: the magicrc's own search path holds the kit's
path search "[file join $dir hd] [dict get $plan celldir]"

# start from nothing: no earlier drawing of the bank is read back
file delete -force $name.mag result.tcl
load $name -silent
cellname writeable $name true
snap internal
box position 0 0

bdraw::draw $plan
select top cell
set bb [box values]
save $name

drc style drc(full)
lassign [L::drc_errors] ndrc why
L::drc_report drc.txt $ndrc $why

gds write $name.gds
lef write [file join $dir $name.lef] -hide

set area [expr {([lindex $bb 2] - [lindex $bb 0]) * ([lindex $bb 3] - [lindex $bb 1]) * 0.005 * 0.005}]
L::write_result result.tcl [dict create name $name area $area drc $ndrc bbox [lmap v $bb {expr {$v * 0.005}}]]
puts "BANK $name area [format %.1f $area] um^2, magic drc errors $ndrc"
quit -noprompt
