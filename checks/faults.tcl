# checks/faults.tcl -- planted faults, always applied to copies in build/faults,
# never to the sources. A fault returns a loaded spec that points at the
# faulty copy, so any check can be run on it unchanged.
#
#   faults::resize S cell device factor   one device's width times factor
#   faults::swap_outputs S cell            Q and QN pins exchanged
#   faults::spec_text S edits              the spec with dict edits (for loader faults)

source [file join [file dirname [info script]] .. spec spec.tcl]

namespace eval faults {}

proc faults::dir {} {
    set b [expr {[info exists ::env(RASTAB_BUILD)] ? $::env(RASTAB_BUILD) : [file join $::spec::root build]}]
    set d [file join $b faults]
    file mkdir $d
    return $d
}

proc faults::read {f} { set fh [open $f]; set t [::read $fh]; close $fh; return $t }
proc faults::write {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh; return $f }

# Write a copy of spec S (a dict) whose cell `cell` uses netlist `netlist`,
# then load it through the normal loader.
proc faults::respec {S tag {cell ""} {netlist ""}} {
    set d [dict remove $S _file]
    if {$cell ne ""} { dict set d cells $cell file $netlist }
    set f [write [file join [dir] spec_$tag.tcl] $d]
    spec::load $f
}

proc faults::cell_text {S cell} {
    read [file join $::spec::root [dict get $S cells $cell file]]
}

# One device's W multiplied by factor (e.g. a NOR pull-down doubled).
proc faults::resize {S cell device factor} {
    set t [cell_text $S $cell]
    set n [regsub -line "^($device\\s.*?\\sW=)\\{(\\w+)\\}" $t "\\1{$factor*\\2}" t]
    if {$n != 1} { error "device $device not found in the $cell netlist" }
    set tag ${cell}_${device}_x$factor
    respec $S $tag $cell [write [file join [dir] $tag.spice] $t]
}

# Q and QN exchanged on the subcircuit's pin line.
proc faults::swap_outputs {S cell} {
    set t [cell_text $S $cell]
    set sub [dict get $S cells $cell subckt]
    set n [regsub -line "^(\\.subckt $sub .*)\\mQ QN\\M" $t {\1QN Q} t]
    if {$n != 1} { error "pins Q QN not found on .subckt $sub" }
    set tag ${cell}_swapq
    respec $S $tag $cell [write [file join [dir] $tag.spice] $t]
}

# --- layout faults: Magic Tcl drawn after the cell (layout/build_cell.tcl sources
# the file with the cell's geometry in $geo and the helpers of layout/lib.tcl).
# Returns the fault file's path.
proc faults::layout_fault {name {vars {}}} {
    set body [dict get {
        cut_spacing {
            # two mcons $gap um apart (mcon.2 asks for 0.19 um) on an island of
            # li1 and met1 1 um above the cell, clean otherwise; the left cut
            # is fixed, the right one starts $gap to its right
            set y [expr {[dict get $geo ymax] + 1.0}]
            set x0 -0.265
            set x1 [expr {-0.095 + $gap}]
            L::rect li1 $x0 [expr {$y - 0.085}] [expr {$x1 + 0.17}] [expr {$y + 0.085}]
            L::rect mcon $x0 [expr {$y - 0.085}] -0.095 [expr {$y + 0.085}]
            L::rect mcon $x1 [expr {$y - 0.085}] [expr {$x1 + 0.17}] [expr {$y + 0.085}]
            L::rect metal1 [expr {$x0 - 0.06}] [expr {$y - 0.115}] [expr {$x1 + 0.23}] [expr {$y + 0.115}]
        }
        short_q_qn {
            # a met2 bar from the Q riser to the QN riser
            set y [dict get $geo y1]
            set x [expr {[dict get $S cells $cell kind] eq "latch" ? 1.88 : 2.20}]
            L::via1 $x $y
            L::via1 [expr {-$x}] $y
            L::hwire metal2 [expr {-$x}] $x $y 0.26
        }
        open_q {
            # cut the output riser of the right half between the NMOS and PMOS rows
            set x [expr {[dict get $S cells $cell kind] eq "latch" ? 1.88 : 2.20}]
            set y [dict get $geo y2]
            L::box [expr {$x - 0.2}] [expr {$y + 0.1}] [expr {$x + 0.2}] [expr {$y + 0.3}]
            magic::erase metal1
        }
        ring_gap {
            # a gap in the top edge of the guard ring
            L::box -0.5 [expr {[dict get $geo ymax] - 0.4}] 0.5 [dict get $geo ymax]
            magic::erase psubdiff
            magic::erase psubdiffcont
        }
        q_stub {
            # a met1 stub on the Q riser only: Q and QN no longer mirror images
            set x [expr {[dict get $S cells $cell kind] eq "latch" ? 1.88 : 2.20}]
            set y [dict get $geo y1]
            L::rect metal1 $x [expr {$y - 0.115}] [expr {$x + 0.35}] [expr {$y + 0.115}]
        }
        load_q_side {
            # a long met2 run on the regenerating node of the Q side (NOR: xb)
            set y [dict get $geo y2]
            L::via1 0.66 $y
            L::hwire metal2 0.5 2.9 $y 0.3
            L::vwire metal2 2.75 0.6 $y 0.3
            L::hwire metal2 -2.9 2.9 0.75 0.3
            L::vwire metal2 -2.75 0.6 [expr {[dict get $geo ymax] - 0.6}] 0.3
            L::hwire metal2 -2.9 2.9 [expr {[dict get $geo ymax] - 0.75}] 0.3
        }
        missize_p {
            # the PMOS on the b half's feedback gate of a latch drawn at width
            # $fault_w um in the layout only (netgen allows 1 %)
            magic::select cell bp_fb
            magic::delete
            L::dev bp_fb p $fault_w [spec::value $S cells $cell sizes l] 0.22 [dict get $geo yp]
        }
        missize {
            # the NMOS on the b half's feedback gate (latch; StrongARM: latch NMOS)
            # drawn at width $fault_w um in the layout only (netgen allows 1 %)
            set inst [expr {[dict get $S cells $cell kind] eq "latch" ? "bn_fb" : "bn1_10"}]
            set w $fault_w
            set xc [expr {[dict get $S cells $cell kind] eq "latch" ? 0.22 : 1.10}]
            magic::select cell $inst
            magic::delete
            L::dev $inst n $w [spec::value $S cells $cell sizes [expr {[dict get $S cells $cell kind] eq "latch" ? "l" : "ln"}]] $xc [dict get $geo yn]
        }
    } $name]
    # the fault's parameters (e.g. gap 0.185), set before its drawing commands
    set head [join [lmap {k v} $vars { list set $k $v }] \n]
    set tag [join [concat $name [lmap {k v} $vars { string cat $k $v }]] _]
    write [file join [dir] layout_$tag.tcl] "$head\n$body"
}
