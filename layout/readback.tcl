# layout/readback.tcl -- read a written GDS back into a fresh Magic and sign it
# off there: the layout that is handed over, not Magic's drawing database.
# Run by layout/layout.tcl (lay::readback), for a cell and for the bank:
#   RASTAB_DIR=<dir> RASTAB_TOP=<cell> magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/readback.tcl
#
# Reads <dir>/<top>.gds in <dir>/gds/ (its cells and .ext files stay there)
# and writes into <dir>:
#   drc_gds.txt        Magic drc(full) on the GDS read back
#   <top>.lvs.spice    the LVS netlist extracted from it (ports in the GDS's order)
#   gds/<top>.mag      the top cell as read back
#   net_<n>.mag        for each net of RASTAB_NETS, its geometry on the
#                      flattened layout (layout/layout_check.tcl compares them)
#   readback.tcl       {drc N ports {...}}, written last
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
set dir $::env(RASTAB_DIR)
set top $::env(RASTAB_TOP)
set nets [expr {[info exists ::env(RASTAB_NETS)] ? $::env(RASTAB_NETS) : {}}]
L::read_gds $dir $top gds [concat drc_gds.txt $top.lvs.spice readback.tcl [glob -nocomplain -directory $dir -tails net_*.mag]]
set ports {}
for {set p [port first]} {$p != -1} {set p [port $p next]} { lappend ports [port $p name] }

drc style drc(full)
lassign [L::drc_errors] ndrc why
L::drc_report [file join $dir drc_gds.txt] $ndrc $why

L::lvs_netlist $top
file rename -force $top.lvs.spice [file join $dir $top.lvs.spice]
# the top cell's own paint (the guard-ring check reads it)
cellname writeable $top true
save $top

if {[llength $nets]} {
    flatten ${top}_flat
    foreach net $nets {
        load ${top}_flat
        # a box in the loaded cell's coordinates first (else `select net` stops Magic)
        select top cell
        box position 0 0
        select clear
        findlabel $net
        select area metal1
        select net
        select save net_$net
        load net_$net
        save net_$net
        file rename -force net_$net.mag [file join $dir net_$net.mag]
    }
}
L::write_result [file join $dir readback.tcl] [dict create top $top drc $ndrc ports $ports]
puts "READBACK $top: magic drc errors $ndrc, ports $ports"
quit -noprompt
