# cells/nor_latch/layout.tcl -- Magic layout of the NOR and NAND SR-latch cells
# (the NAND latch, cells/nand_latch/layout.tcl, is the same drawing with its
# stacks and parallel pairs exchanged).
#
#   latch::draw S cell      (inside Magic, the edit cell empty) draws the cell
#
# Floorplan (x = 0 is the mirror axis; the left half is the "a" half, xa, R;
# the right half the "b" half, xb, S; every shape of one half is the mirror of
# the other, but for the cross-coupling, see below):
#
#   p-tap guard ring (closed, VGND) around everything
#   VPWR rail (met1) over an n-tap strip, in the n-well with the PMOS row
#   PMOS row:  [dummy][buffer] | [stack or parallel pair][shared VPWR][pair][buffer][dummy]
#   channel:   poly columns joining NMOS and PMOS gates; li1/met1 routing on
#              levels y3 (R/S pads, NMOS dummy ties), y1 (xa), y2 (xb), y4 (PMOS dummy ties)
#   NMOS row:  the same columns
#   VGND rail (met1) over the bottom edge of the ring
#
# Columns (um from the axis, per half): contacts at 0 (rail, shared by both
# halves), 0.44, 0.88, 1.44, 1.88, 2.32; gates at 0.22 (the feedback input B:
# the other half's node), 0.66 (the external input A: R or S), 1.66 (the output
# buffer, gate = own node), 2.10 (dummy, tied off to its rail).
# The pair shares its diffusion (devices abutted by their contacts); the buffer
# and dummy share another, so every gate sees the same neighbours in both halves.
#
# Cross-coupling: xa reaches the gate column at +0.22 on li1 level y1, xb the
# column at -0.22 on level y2. Both lines have the same length, cross the same
# poly columns and are joined to their own met1 risers the same way; they differ
# only in height in the channel. Q and QN are exact mirror images.

source [file join [file dirname [info script]] .. .. layout lib.tcl]

namespace eval latch {}

proc latch::plan {S cell} {
    set c [dict get $S cells $cell]
    foreach k {wn wp l bwn bwp} { set $k [spec::value $S cells $cell sizes $k] }
    set nor [expr {[dict get $c rest] == 1}]
    # per half ("own" = own node; "other" = the other half's node)
    if {$nor} {
        # NMOS parallel pair: VGND own VGND; PMOS stack VPWR mid own (outer gate = feedback)
        set ncon {0 VGND 0.44 own 0.88 VGND}
        set pcon {0 VPWR 0.44 mid 0.88 own}
    } else {
        # NMOS stack VGND mid own (outer gate = feedback); PMOS parallel VPWR own VPWR
        set ncon {0 VGND 0.44 mid 0.88 own}
        set pcon {0 VPWR 0.44 own 0.88 VPWR}
    }
    dict create nor $nor wn $wn wp $wp l $l bwn $bwn bwp $bwp ncon $ncon pcon $pcon
}

# Names of the nets of a half: a (left) or b (right).
proc latch::nets {side nor} {
    if {$side eq "a"} {
        dict create own xa other xb in R mid [expr {$nor ? "pa" : "na"}] out [expr {$nor ? "QN" : "Q"}]
    } else {
        dict create own xb other xa in S mid [expr {$nor ? "pb" : "nb"}] out [expr {$nor ? "Q" : "QN"}]
    }
}

proc latch::draw {S cell} {
    set p [plan $S $cell]
    dict with p {}
    # vertical plan
    set xd 2.465
    set rows [L::rows [expr {max($wn, $bwn)}] [expr {max($wp, $bwp)}] 4 $xd]
    dict with rows {}
    lassign $levels y3 y1 y2 y4
    foreach side {a b} {
        set s [expr {$side eq "a" ? -1 : 1}]
        set n [nets $side $nor]
        # devices (names carry the half)
        L::dev ${side}n_fb n $wn $l [expr {$s * 0.22}] $yn
        L::dev ${side}n_in n $wn $l [expr {$s * 0.66}] $yn
        L::dev ${side}n_buf n $bwn $l [expr {$s * 1.66}] $yn
        L::dev ${side}n_dum n $bwn $l [expr {$s * 2.10}] $yn
        L::dev ${side}p_fb p $wp $l [expr {$s * 0.22}] $yp
        L::dev ${side}p_in p $wp $l [expr {$s * 0.66}] $yp
        L::dev ${side}p_buf p $bwp $l [expr {$s * 1.66}] $yp
        L::dev ${side}p_dum p $bwp $l [expr {$s * 2.10}] $yp
        # poly columns NMOS gate to PMOS gate (feedback, input, buffer), each from
        # its NMOS device's diffusion edge to its PMOS device's
        set bnt [expr {$yn + $bwn / 2.0}]
        set bpb [expr {$yp - $bwp / 2.0}]
        foreach {gx wnd wpd} [list 0.22 $wn $wp 0.66 $wn $wp 1.66 $bwn $bwp] {
            set x [expr {$s * $gx}]
            L::rect poly [expr {$x - 0.075}] [expr {$yn + $wnd / 2.0}] [expr {$x + 0.075}] [expr {$yp - $wpd / 2.0}]
        }
        # dummy gates: NMOS dummy up to its tie pad at y3, PMOS dummy down to y4
        set xdm [expr {$s * 2.10}]
        L::rect poly [expr {$xdm - 0.075}] $bnt [expr {$xdm + 0.075}] $y3
        L::polycon $xdm $y3
        L::rect li1 [expr {min($xdm, $s * 2.405)}] [expr {$y3 - 0.085}] [expr {max($xdm, $s * 2.405)}] [expr {$y3 + 0.085}]
        L::rect li1 [expr {min($s * 2.235, $s * 2.405)}] [expr {$bnt - 0.1}] [expr {max($s * 2.235, $s * 2.405)}] [expr {$y3 + 0.085}]
        L::rect poly [expr {$xdm - 0.075}] $y4 [expr {$xdm + 0.075}] $bpb
        L::polycon $xdm $y4
        L::rect li1 [expr {min($xdm, $s * 2.405)}] [expr {$y4 - 0.085}] [expr {max($xdm, $s * 2.405)}] [expr {$y4 + 0.085}]
        L::rect li1 [expr {min($s * 2.235, $s * 2.405)}] [expr {$y4 - 0.085}] [expr {max($s * 2.235, $s * 2.405)}] [expr {$bpb + 0.1}]
        # input pad (R or S)
        L::polycon [expr {$s * 0.66}] $y3
        # own node: risers on met1 from its NMOS and PMOS contacts to its level
        set ylev [expr {$side eq "a" ? $y1 : $y2}]
        foreach {cx net} $ncon {
            if {$net eq "own"} { L::vwire metal1 [expr {$s * $cx}] [expr {$ntop - 0.1}] [expr {$ylev + 0.115}] 0.23 }
        }
        foreach {cx net} $pcon {
            if {$net eq "own"} { L::vwire metal1 [expr {$s * $cx}] [expr {$ylev - 0.115}] [expr {$pbot + 0.1}] 0.23 }
        }
        L::rect metal1 [expr {min($s * 0.325, $s * 0.995)}] [expr {$ylev - 0.115}] [expr {max($s * 0.325, $s * 0.995)}] [expr {$ylev + 0.115}]
        L::netlabel [dict get $n own] metal1 [expr {$s * 0.66 - 0.05}] [expr {$ylev - 0.05}] [expr {$s * 0.66 + 0.05}] [expr {$ylev + 0.05}]
        # own node on li1: from the buffer gate (own side, 1.66) to the other half's
        # feedback gate (-0.22 seen from this side), mcon to met1 at the input column
        L::polycon [expr {$s * 1.66}] $ylev
        L::polycon [expr {-$s * 0.22}] $ylev
        L::rect li1 [expr {min($s * 1.825, -$s * 0.385)}] [expr {$ylev - 0.085}] [expr {max($s * 1.825, -$s * 0.385)}] [expr {$ylev + 0.085}]
        L::mcon [expr {$s * 0.66}] $ylev
        # output: met1 riser joining the buffer drains (1.88)
        L::vwire metal1 [expr {$s * 1.88}] [expr {$bnt - 0.1}] [expr {$bpb + 0.1}] 0.23
        # rail straps: NMOS rail contacts down to VGND, PMOS rail contacts up to VPWR
        foreach {cx net} [concat $ncon {1.44 VGND 2.32 VGND}] {
            if {$net eq "VGND"} { L::vwire metal1 [expr {$s * $cx}] 0 [expr {$yn}] 0.23 }
        }
        foreach {cx net} [concat $pcon {1.44 VPWR 2.32 VPWR}] {
            if {$net eq "VPWR"} { L::vwire metal1 [expr {$s * $cx}] $yp $tap1 0.23 }
        }
        # pins of this half
        set in [dict get $n in]; set out [dict get $n out]
        L::pin $in li1 [expr {$s * 0.66 - 0.085}] [expr {$y3 - 0.085}] [expr {$s * 0.66 + 0.085}] [expr {$y3 + 0.085}]
        L::pin $out metal1 [expr {$s * 1.88 - 0.115}] [expr {$y1 - 0.115}] [expr {$s * 1.88 + 0.115}] [expr {$y1 + 0.115}]
    }
    # n-well, n-tap strip and VPWR rail; p-tap guard ring and VGND rail
    L::frame $rows
    # what the planted faults (tests/cases/faults/) damage, on the b half: its
    # output riser, the mcon of its node on level y2, its input pad on level y3;
    # the W faults grow the PMOS run of both halves' pairs (contacts 0 to 0.88,
    # 0.145 um of diffusion past the outer ones), the L fault the b half's
    # feedback PMOS
    return [dict create width [expr {2 * $rx1}] height $ry1 xmin [expr {-$rx1}] ymin 0 xmax $rx1 ymax $ry1 yn $yn \
        y1 $y1 y2 $y2 y3 $y3 yp $yp riser_x 1.88 mcon_x 0.66 in_x 0.66 \
        wrun [dict create type p w $wp top [expr {$yp + $wp / 2.0}] x0 -1.025 x1 1.025 \
            gates [list [list -0.66 $l] [list -0.22 $l] [list 0.22 $l] [list 0.66 $l]]] \
        lgate [dict create type p x 0.22 l $l y0 [expr {$yp - $wp / 2.0 - 0.13}] y1 [expr {$yp + $wp / 2.0 + 0.13}]] \
        gates [dict create nmos {fb 0.22 in 0.66 buf 1.66 dum 2.10} pmos {fb 0.22 in 0.66 buf 1.66 dum 2.10}]]
}
