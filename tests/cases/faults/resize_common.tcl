# DELIBERATE TEST BUG -- a helper of the planted faults w_past.tcl, w_inside.tcl
# and l_past.tcl, never part of the product. fault::resize redraws PMOS of a
# cell at another W or L in the layout only, leaving its netlist alone. The
# cell's devices are first flattened in place (their shapes become the cell's
# own; nothing else changes), then:
#   L  one device, the right half's feedback PMOS of a latch (bp_fb, L = l) or
#      latch PMOS of the StrongARM (bp1_10, L = lp): its gate poly grows on its
#      right edge over its whole height;
#   W  the devices of a row share their diffusion, 0.29 um between two gates,
#      and a channel can only grow with the diffusion beside it (which must
#      reach 0.25 um past the gate, poly.7), so the PMOS diffusion run that
#      holds that device grows on its top edge, with every gate's end cap on
#      it: the four feedback and input PMOS of a latch (W = wp), or the twelve
#      PMOS of the StrongARM's row (W = wp = wpre = bwp).
# The new size is the grid step (5 nm) nearest netgen's tolerance of the kit's
# setup (1 % of W or L) on the side `side`: "past" the smallest step over it,
# "inside" the largest step under it.

set ::fault::tol 0.01

# The new size of w (um) just past or just inside the tolerance.
proc fault::step {w side} {
    set edge [expr {$w * (1 + $::fault::tol) / 0.005}]
    if {$side eq "past"} {
        return [expr {(int(floor($edge + 1e-9)) + 1) * 0.005}]
    }
    return [expr {(int(ceil($edge - 1e-9)) - 1) * 0.005}]
}

# Redraw with W (what = w) or L (what = l) at fault::step.
proc fault::resize {S cell geo what side} {
    set latch [expr {[dict get $S cells $cell kind] eq "latch"}]
    set w [spec::value $S cells $cell sizes wp]
    set l [spec::value $S cells $cell sizes [expr {$latch ? "l" : "lp"}]]
    set yp [dict get $geo yp]
    set top [expr {$yp + $w / 2.0}]
    magic::select top cell
    foreach i [magic::instance list children] {
        magic::select cell $i
        magic::flatten -doinplace
    }
    magic::select clear
    if {$what eq "w"} {
        # the run: gate columns and its outer contact columns (0.145 um of
        # diffusion beyond a contact's centre)
        set gates [expr {$latch ? {0.22 0.66} : {0.22 0.66 1.10 1.54 1.98 2.42}}]
        set xo [expr {[lindex $gates end] + 0.22 + 0.145}]
        set dw [expr {[step $w $side] - $w}]
        L::rect pdiff [expr {-$xo}] $top $xo [expr {$top + $dw}]
        foreach g $gates {
            foreach x [list $g [expr {-$g}]] {
                L::rect poly [expr {$x - $l / 2.0}] $top [expr {$x + $l / 2.0}] [expr {$top + $dw + 0.13}]
            }
        }
        puts "planted: [expr {2 * [llength $gates]}] PMOS drawn W [format %.3f [step $w $side]] um for $w um"
    } else {
        set xg [expr {$latch ? 0.22 : 1.10}]
        set dl [expr {[step $l $side] - $l}]
        L::rect poly [expr {$xg + $l / 2.0}] [expr {$yp - $w / 2.0 - 0.13}] [expr {$xg + $l / 2.0 + $dl}] [expr {$top + 0.13}]
        puts "planted: the PMOS at x = $xg um drawn L [format %.3f [step $l $side]] um for $l um"
    }
}
