# cells/strongarm/layout.tcl -- Magic layout of the StrongARM latch harvester.
#
#   sa::draw S cell      (inside Magic, the edit cell empty) draws the cell
#
# Same floorplan as the latches (cells/nor_latch/layout.tcl): p-tap guard ring,
# VPWR rail over an n-tap strip, PMOS row, routing channel, NMOS row, VGND rail;
# x = 0 the mirror axis, the a side (INA, xa, pa, Q) on the left.
#
# Columns per half (um from the axis): contacts at 0 (rail, shared), 0.44,
# 0.88, 1.32, 1.76, 2.20, 2.64; gates at
#   0.22  NMOS tail (CLK) | PMOS precharge of p (CLK)      one poly column
#   0.66  NMOS input (IN) | PMOS dummy (VPWR)
#   1.10  NMOS latch (other node) | PMOS latch (other node) one poly column
#   1.54  NMOS dummy (VGND) | PMOS precharge of x (CLK)
#   1.98  output buffer (own node)                       one poly column
#   2.42  dummies
# NMOS diffusion: VGND | tail | tail | IN | p | latch | x | dummy | VGND | buffer | out | dummy | VGND
# PMOS diffusion: VPWR | pre | p | dummy | VPWR | latch | x | pre | VPWR | buffer | out | dummy | VPWR
# The tail device is drawn as two halves (W/2 each, one per side, in parallel).
# Channel levels: ya (input pads, NMOS dummy ties), yb (tail link, met1), yc
# (CLK line, p link), yd (xa), ye (xb), yf (PMOS dummy ties).

source [file join [file dirname [info script]] .. .. layout lib.tcl]

namespace eval sa {}

proc sa::draw {S cell} {
    foreach k {wt win wn wp wpre bwn bwp} { set $k [spec::value $S cells $cell sizes $k] }
    # this floorplan draws every gate at one length
    set l [spec::value $S cells $cell sizes lt]
    foreach k {lin ln lp lpre lb} {
        if {[spec::value $S cells $cell sizes $k] != $l} {
            error "cells/strongarm/layout.tcl draws one gate length for every device; the spec gives lt $l, $k [spec::value $S cells $cell sizes $k]"
        }
    }
    set xd [expr {2.42 + 0.365}]
    set rows [L::rows [expr {max($wt / 2.0, $win, $wn, $bwn)}] [expr {max($wpre, $wp, $bwp)}] 6 $xd]
    dict with rows {}
    lassign $levels ya yb yc yd ye yf
    # device widths per gate column
    set nw [dict create 0.22 [expr {$wt / 2.0}] 0.66 $win 1.10 $wn 1.54 $wn 1.98 $bwn 2.42 $bwn]
    set pw [dict create 0.22 $wpre 0.66 $wpre 1.10 $wp 1.54 $wpre 1.98 $bwp 2.42 $bwp]
    foreach side {a b} {
        set s [expr {$side eq "a" ? -1 : 1}]
        set in [expr {$side eq "a" ? "INA" : "INB"}]
        set out [expr {$side eq "a" ? "Q" : "QN"}]
        set ylev [expr {$side eq "a" ? $yd : $ye}]
        foreach g {0.22 0.66 1.10 1.54 1.98 2.42} {
            L::dev ${side}n[string map {. _} $g] n [dict get $nw $g] $l [expr {$s * $g}] $yn
            L::dev ${side}p[string map {. _} $g] p [dict get $pw $g] $l [expr {$s * $g}] $yp
        }
        # shared poly columns: 0.22 (CLK), 1.10 (other node), 1.98 (own node)
        foreach g {0.22 1.10 1.98} {
            set x [expr {$s * $g}]
            L::rect poly [expr {$x - 0.075}] [expr {$yn + [dict get $nw $g] / 2.0}] [expr {$x + 0.075}] [expr {$yp - [dict get $pw $g] / 2.0}]
        }
        # NMOS-only gates up to level ya: input (0.66), dummies (1.54, 2.42)
        foreach g {0.66 1.54 2.42} {
            set x [expr {$s * $g}]
            L::rect poly [expr {$x - 0.075}] [expr {$yn + [dict get $nw $g] / 2.0}] [expr {$x + 0.075}] $ya
            L::polycon $x $ya
        }
        # NMOS dummy ties to the VGND contacts at 1.76 and 2.64
        foreach {g c} {1.54 1.76 2.42 2.64} {
            L::rect li1 [expr {min($s * $g, $s * ($c + 0.085))}] [expr {$ya - 0.085}] [expr {max($s * $g, $s * ($c + 0.085))}] [expr {$ya + 0.085}]
            L::rect li1 [expr {min($s * ($c - 0.085), $s * ($c + 0.085))}] [expr {$yn}] [expr {max($s * ($c - 0.085), $s * ($c + 0.085))}] [expr {$ya + 0.085}]
        }
        # PMOS-only gates down: dummies (0.66, 2.42) to level yf, precharge of x (1.54) to yc
        foreach {g y} [list 0.66 $yf 2.42 $yf 1.54 $yc] {
            set x [expr {$s * $g}]
            L::rect poly [expr {$x - 0.075}] $y [expr {$x + 0.075}] [expr {$yp - [dict get $pw $g] / 2.0}]
            L::polycon $x $y
        }
        # PMOS dummy ties to the VPWR contacts at 0.88 and 2.64
        foreach {g c} {0.66 0.88 2.42 2.64} {
            L::rect li1 [expr {min($s * $g, $s * ($c + 0.085))}] [expr {$yf - 0.085}] [expr {max($s * $g, $s * ($c + 0.085))}] [expr {$yf + 0.085}]
            L::rect li1 [expr {min($s * ($c - 0.085), $s * ($c + 0.085))}] [expr {$yf - 0.085}] [expr {max($s * ($c - 0.085), $s * ($c + 0.085))}] [expr {$yp}]
        }

        # tail: met1 riser from the NMOS tail contact (0.44) to yb, joined across the axis
        L::vwire metal1 [expr {$s * 0.44}] [expr {$ntop - 0.1}] [expr {$yb + 0.115}] 0.23
        # p: NMOS contact 0.88 up to yc, across to 0.44, up to the PMOS contact 0.44
        L::vwire metal1 [expr {$s * 0.88}] [expr {$ntop - 0.1}] [expr {$yc + 0.115}] 0.23
        L::rect metal1 [expr {min($s * 0.325, $s * 0.995)}] [expr {$yc - 0.115}] [expr {max($s * 0.325, $s * 0.995)}] [expr {$yc + 0.115}]
        L::vwire metal1 [expr {$s * 0.44}] [expr {$yc - 0.115}] [expr {$pbot + 0.1}] 0.23
        # own node x: straight riser at 1.32 joining NMOS and PMOS drains; li1 line at its
        # level from the own buffer gate (1.98) to the other half's latch gates (-1.10)
        L::vwire metal1 [expr {$s * 1.32}] [expr {$ntop - 0.1}] [expr {$pbot + 0.1}] 0.23
        L::polycon [expr {$s * 1.98}] $ylev
        L::polycon [expr {-$s * 1.10}] $ylev
        L::rect li1 [expr {min($s * 2.145, -$s * 1.265)}] [expr {$ylev - 0.085}] [expr {max($s * 2.145, -$s * 1.265)}] [expr {$ylev + 0.085}]
        L::mcon [expr {$s * 1.32}] $ylev
        L::netlabel [expr {$side eq "a" ? "xa" : "xb"}] metal1 [expr {$s * 1.32 - 0.05}] [expr {$ylev - 0.05}] [expr {$s * 1.32 + 0.05}] [expr {$ylev + 0.05}]
        L::netlabel [expr {$side eq "a" ? "pa" : "pb"}] metal1 [expr {$s * 0.66 - 0.05}] [expr {$yc - 0.05}] [expr {$s * 0.66 + 0.05}] [expr {$yc + 0.05}]
        # output riser at 2.20
        L::vwire metal1 [expr {$s * 2.20}] [expr {$yn - [dict get $nw 1.98] / 2.0 + 0.1}] [expr {$yp + [dict get $pw 1.98] / 2.0 - 0.1}] 0.23
        # rail straps
        foreach c {0 1.76 2.64} { L::vwire metal1 [expr {$s * $c}] 0 $yn 0.23 }
        foreach c {0 0.88 1.76 2.64} { L::vwire metal1 [expr {$s * $c}] $yp $tap1 0.23 }
        # pins
        L::pin $in li1 [expr {$s * 0.66 - 0.085}] [expr {$ya - 0.085}] [expr {$s * 0.66 + 0.085}] [expr {$ya + 0.085}]
        L::pin $out metal1 [expr {$s * 2.20 - 0.115}] [expr {$yd - 0.115}] [expr {$s * 2.20 + 0.115}] [expr {$yd + 0.115}]
    }
    # tail link across the axis; the two CLK columns at +-0.22 bridged in poly with
    # one contact on the axis, and the CLK line across both halves
    L::rect metal1 -0.555 [expr {$yb - 0.115}] 0.555 [expr {$yb + 0.115}]
    L::rect poly -0.295 [expr {$yc - 0.165}] 0.295 [expr {$yc + 0.165}]
    L::polycon 0 $yc
    L::rect li1 -1.705 [expr {$yc - 0.085}] 1.705 [expr {$yc + 0.085}]
    L::pin CLK li1 -0.085 [expr {$yc - 0.085}] 0.085 [expr {$yc + 0.085}]
    # n-well, n-tap strip and VPWR rail; p-tap guard ring and VGND rail
    L::frame $rows
    return [dict create width [expr {2 * $rx1}] height $ry1 xmin [expr {-$rx1}] ymin 0 xmax $rx1 ymax $ry1 yn $yn \
        y1 $yd y2 $ye y3 $ya yp $yp]
}
