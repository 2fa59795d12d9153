# DELIBERATE TEST BUG -- a helper of the planted faults w_past.tcl, w_inside.tcl,
# l_past.tcl and l_inside.tcl, never part of the product. fault::resize redraws devices of a
# cell at another W or L in the layout only, leaving its netlist alone. The
# cell's devices are first flattened in place (their shapes become the cell's
# own; nothing else changes), then, from the drawing's geometry:
#   L  lgate: one device, the b half's feedback PMOS of a latch (bp_fb, L = l)
#      or latch PMOS of the StrongARM (bp_latch, L = lp), or another the
#      geometry names (ngate: the StrongARM's b half latch NMOS, bn_N, L = ln):
#      its gate poly grows on its right edge over its whole height;
#   W  wrun: a channel can only grow with the diffusion beside it (which must
#      reach 0.25 um past the gate, poly.7), and the devices of a row share
#      their diffusion where their widths are equal, so a whole diffusion run
#      grows on its top edge, with every gate's end cap on it: the run of the
#      four feedback and input PMOS of a latch (W = wp), or the b side's NMOS
#      run of the StrongARM, from its buffer to the dummy beside its latch NMOS
#      (W = wn = win = bwn = wt/2).
# The new size is the grid step (5 nm) nearest netgen's tolerance of the kit's
# setup (1 % of W or L) on the side `side`: "past" the smallest step over it,
# "inside" the largest step under it. Where 1 % of W is under one grid step
# (W under 0.505 um) no step lies inside: "inside" is W itself, and
# fault::resize stops with an error rather than plant an unchanged layout; the
# same for an L under 0.505 um (every L of 0.15 um).

set ::fault::tol 0.01

# The new size of w (um) just past or just inside the tolerance.
proc fault::step {w side} {
    set edge [expr {$w * (1 + $::fault::tol) / 0.005}]
    if {$side eq "past"} {
        return [expr {(int(floor($edge + 1e-9)) + 1) * 0.005}]
    }
    return [expr {(int(ceil($edge - 1e-9)) - 1) * 0.005}]
}

# Redraw with W (what = w) or L (what = l) at fault::step; an L on the device
# the geometry's key `gate` names (lgate unless told).
proc fault::resize {S cell geo what side {gate lgate}} {
    magic::select top cell
    foreach i [magic::instance list children] {
        magic::select cell $i
        magic::flatten -doinplace
    }
    magic::select clear
    if {$what eq "w"} {
        set r [dict get $geo wrun]
        set w [dict get $r w]
        set top [dict get $r top]
        set dw [expr {[step $w $side] - $w}]
        if {$dw < 0.005 - 1e-9} { error "planted W $side: no 5 nm grid step lies $side netgen's 1 % of W $w um" }
        L::rect [expr {[dict get $r type] eq "p" ? "pdiff" : "ndiff"}] [dict get $r x0] $top [dict get $r x1] [expr {$top + $dw}]
        foreach g [dict get $r gates] {
            lassign $g x l
            L::rect poly [expr {$x - $l / 2.0}] $top [expr {$x + $l / 2.0}] [expr {$top + $dw + 0.13}]
        }
        puts "planted: [llength [dict get $r gates]] [string toupper [dict get $r type]]MOS drawn W [format %.3f [step $w $side]] um for $w um"
    } else {
        set g [dict get $geo $gate]
        set xg [dict get $g x]
        set l [dict get $g l]
        set dl [expr {[step $l $side] - $l}]
        if {$dl < 0.005 - 1e-9} { error "planted L $side: no 5 nm grid step lies $side netgen's 1 % of L $l um" }
        L::rect poly [expr {$xg + $l / 2.0}] [dict get $g y0] [expr {$xg + $l / 2.0 + $dl}] [dict get $g y1]
        puts "planted: the [string toupper [dict get $g type]]MOS at x = [format %.3f $xg] um drawn L [format %.3f [step $l $side]] um for $l um"
    }
}
