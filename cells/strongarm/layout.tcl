# cells/strongarm/layout.tcl -- Magic layout of the StrongARM latch harvester.
#
#   sa::plan S cell      the placement (um from the mirror axis), from the spec's sizes
#   sa::draw S cell      (inside Magic, the edit cell empty) draws the cell
#
# Same floorplan as the latches (cells/nor_latch/layout.tcl): p-tap guard ring,
# VPWR rail over an n-tap strip, PMOS row, routing channel, NMOS row, VGND rail;
# x = 0 the mirror axis, the a side (INA, xa, pa, Q) on the left, every shape of
# one side the mirror of the other but for the cross-coupling.
#
# Every device has its own width and gate length from the spec (cells sa sizes):
# the columns are placed from the lengths, a gate's centre l/2 + 0.145 um from
# the centre of each contact column beside it (0.145 um: half a 0.17 um contact
# and the kit generator's 0.06 um from the contact to the gate). Two devices of
# one row share a contact column, and so their diffusion, only where their
# widths are equal (a channel's diffusion must reach 0.25 um past its gate,
# poly.7); else each has its own contact and the two diffusions lie 0.27 um
# apart. The rows, per side, outward from the axis (the two sides' diffusions
# 0.27 um apart across it):
#   NMOS  Q | buffer (own x) | VGND | tail half (CLK) | tail | input (IN) | p | latch (other x) | x | dummy (VGND) | VGND
#   PMOS  Q | buffer (own x) | VPWR        p | precharge p (CLK) | VPWR | precharge x (CLK) | x | latch (other x) | VPWR | dummy (VPWR) | VPWR
# The tail device is drawn as two halves (W/2 each, one per side, in parallel).
# Dummy devices (gates tied off) stand beside the regenerating devices where
# these end their diffusion runs, each at the W of the device beside it and
# the dummies' gate length ld (spec): the latch NMOS (on x) and the latch PMOS
# (on VPWR) at the rows' outer ends, so that each regenerating gate has a gate
# on either side. Elsewhere the rows break where a net ends (Q at the axis, the
# PMOS row between its two runs). The NMOS row is the longer one and sets the
# cell's width; the PMOS run is drawn in toward the axis as far as the latch
# column allows, and the rows lie difftap.3's 0.27 um from the ring and from
# the n-tap strip: 39.78 um^2 (at dummies of the latch NMOS's 1.0 um, with
# the rows of the latches' frame, 48.35 um^2).
#
# Poly columns (each as wide as its gates, at least 0.15 um): the buffers'
# gates (one column, NMOS to PMOS); the tail half's gate, up to a poly bar under
# the PMOS row that joins it to both precharge gates; the latch PMOS gate over
# the latch NMOS gate (one column, anywhere over the NMOS gate's length: the
# PMOS row's second run is placed so, its p contact over the NMOS one where the
# column allows; where it cannot reach, short latch gates, the NMOS row's tail
# contact is split and its outer part moves out); the input gate up to its pad.
# Channel levels, from the bottom: y3 the CLK line (li1, across the axis), the
# input pads and the NMOS dummies' pads, y1 xa, y2 xb (the PMOS dummies' pads
# at y2 on both sides, beyond xb's ends). xa joins its NMOS and
# PMOS drains in met1 at y1 and, through an mcon over its PMOS drain, runs on
# li1 to its own buffer's gate and to the latch gates of side b; xb is its
# mirror one level up. The outputs rise in met1 from the NMOS to the PMOS
# drain at the axis; p rises from the NMOS to the PMOS drain (straight where
# the two lie within 0.05 um, else with a jog at y3); the two tail halves are
# joined in met2 over the NMOS row.

source [file join [file dirname [info script]] .. .. layout lib.tcl]

namespace eval sa {
    # contact centre to contact centre of two diffusions 0.27 um apart
    variable split 0.56
    # p rises in one met1 riser where its NMOS and PMOS contacts lie this close
    variable straight 0.07
}

# Place a row: items outward from the contact column at x0, each
# {c NET ?extra?} (a contact column; extra > 0 asks its two devices apart by
# at least that) or {g NAME W L} (a device). Returns a dict: gates
# (NAME -> {x w l}), contacts ({net x w dev} per contact column: dev the device
# it belongs to), runs ({x0 x1 w {gate ...}} per diffusion), edge (the last
# diffusion edge).
proc sa::chain {x0 items} {
    variable split
    set gates [dict create]; set contacts {}; set runs {}
    set x $x0; set prev ""; set pend ""; set run {}; set rx0 [expr {$x0 - 0.145}]
    foreach it $items {
        if {[lindex $it 0] eq "c"} {
            set pend [list [lindex $it 1] [expr {[llength $it] > 2 ? [lindex $it 2] : 0}]]
            if {$prev ne ""} {
                lassign $prev pname pw pl px
                set x [snap [expr {$px + $pl / 2.0 + 0.145}]]
                lappend contacts [list [lindex $pend 0] $x $pw $pname]
            } else {
                lappend contacts [list [lindex $pend 0] $x "" ""]
            }
            continue
        }
        lassign $it - name w l
        if {$prev ne "" && $pend ne ""} {
            lassign $prev pname pw
            if {$pw != $w || [lindex $pend 1] > 0} {
                # the contact is split: this device gets its own, a diffusion apart
                lappend runs [list $rx0 [expr {$x + 0.145}] $pw $run]
                set run {}
                set x [snap [expr {$x + max($split, [lindex $pend 1])}]]
                set rx0 [expr {$x - 0.145}]
                lappend contacts [list [lindex $pend 0] $x $w $name]
            }
        } elseif {$pend ne ""} {
            lset contacts end 2 $w
            lset contacts end 3 $name
        }
        set gx [snap [expr {$x + 0.145 + $l / 2.0}]]
        dict set gates $name [list $gx $w $l]
        lappend run $name
        set prev [list $name $w $l $gx]
        set pend ""
    }
    lappend runs [list $rx0 [expr {$x + 0.145}] [lindex $prev 1] $run]
    dict create gates $gates contacts $contacts runs $runs edge [expr {$x + 0.145}]
}

proc sa::gx {row name} { lindex [dict get $row gates $name] 0 }

# x (um) on the 5 nm grid
proc sa::snap {x} { expr {double(round($x * 200.0)) / 200.0} }

# Contacts of a row on net n: {x w dev} each.
proc sa::on {row n} {
    set out {}
    foreach c [dict get $row contacts] { if {[lindex $c 0] eq $n} { lappend out [lrange $c 1 end] } }
    return $out
}

# The placement from the spec's sizes (positions: um from the axis, one side).
proc sa::plan {S cell} {
    foreach k {wt win wn wp wpre bwn bwp lt lin ln lp lpre lb ld} { set $k [spec::value $S cells $cell sizes $k] }
    set wth [expr {$wt / 2.0}]
    # Q's contacts 0.28 um from the axis: the two sides' diffusions 0.27 apart
    set x0 0.28
    set pg1 [chain $x0 [list {c Q} [list g buf $bwp $lb] {c VPWR}]]
    # the second PMOS run, its dummy beside the latch PMOS at the run's open end
    set p2 [list {c p} [list g pre_p $wpre $lpre] {c VPWR} [list g pre_x $wpre $lpre] {c x} [list g latch $wp $lp] {c VPWR} \
        [list g dummy $wp $ld] {c VPWR}]
    set pg2 [chain 0 $p2]
    # the second PMOS run starts 0.27 um past the first
    set pmin [expr {[dict get $pg1 edge] + 0.27 + 0.145}]
    set off [gx $pg2 latch]
    # poly columns as wide as their gates (at least 0.15 um), so that a pad's
    # poly never faces a gate's end cap across a notch
    set cw [expr {max(0.15, min($lp, $ln))}]
    # the tail contact is split (by delta) only when the latch PMOS cannot reach
    # over the latch NMOS gate otherwise
    set delta 0
    for {set tries 0} {$tries < 4} {incr tries} {
        set nr [chain $x0 [list {c Q} [list g B $bwn $lb] {c VGND} [list g T $wth $lt] [list c tail $delta] \
            [list g I $win $lin] {c p} [list g N $wn $ln] {c x} [list g D $wn $ld] {c VGND}]]
        set nx [gx $nr N]
        # the column over the latch NMOS gate (as wide as the latch PMOS gate):
        # anywhere over its length
        set lo [expr {$nx - $ln / 2.0 + $cw / 2.0}]
        set hi [expr {$nx + $ln / 2.0 - $cw / 2.0}]
        set pn [lindex [lindex [on $nr p] end] 0]
        # the PMOS p contact over the NMOS one where the column allows
        set pp [expr {min(max($pn, $lo - $off), $hi - $off)}]
        set pp [expr {max($pp, $pmin)}]
        if {$pp + $off <= $hi + 1e-9} break
        # the tail contacts' present distance, grown by what is missing
        set tc [on $nr tail]
        set eff [expr {[llength $tc] == 2 ? [lindex $tc 1 0] - [lindex $tc 0 0] : 0}]
        set delta [expr {max($sa::split, $eff + $pp + $off - $hi)}]
    }
    if {$pp + $off > $hi + 1e-9} { error "cells/strongarm/layout.tcl: the latch PMOS cannot be placed over the latch NMOS gate" }
    set pg2 [chain $pp $p2]
    # the PMOS run drawn in toward the axis, as far as the column allows, until
    # its edge does not set the ring's width (the NMOS row's edge 0.04 um
    # further out does: 0.27 um to the ring against the well's 0.18 + 0.13)
    set pull [expr {[dict get $pg2 edge] - ([dict get $nr edge] - 0.04)}]
    set pull [snap [expr {min($pull, $pp + $off - $lo, $pp - $pmin)}]]
    if {$pull > 0} {
        set pp [expr {$pp - $pull}]
        set pg2 [chain $pp $p2]
    }
    if {abs([gx $pg1 buf] - [gx $nr B]) > 1e-9} { error "cells/strongarm/layout.tcl: the buffer gates are not over each other" }
    set pedge [dict get $pg2 edge]
    set nedge [dict get $nr edge]
    dict create x0q $x0 cw $cw nrow $nr prow1 $pg1 prow2 $pg2 delta $delta pn $pn pp $pp \
        xs [gx $pg2 latch] pedge $pedge nedge $nedge \
        wnmax [expr {max($wth, $win, $wn, $bwn)}] wpmax [expr {max($wpre, $wp, $bwp)}] \
        sizes [dict create wt $wt win $win wn $wn wp $wp wpre $wpre bwn $bwn bwp $bwp lt $lt lin $lin ln $ln lp $lp lpre $lpre lb $lb ld $ld]
}

proc sa::draw {S cell} {
    set P [plan $S $cell]
    dict with P {}
    dict with sizes {}
    # the ring's inner edge: 0.27 um past the NMOS diffusion, 0.13 um past the
    # n-well (0.18 um round the PMOS diffusion)
    set xd [expr {max($pedge, $nedge - 0.04)}]
    # the rows at difftap.3's 0.27 um from the ring and from the n-tap strip
    set rows [L::rows $wnmax $wpmax 3 $xd 0.27 0.27]
    dict with rows {}
    lassign $levels y3 y1 y2
    set yq [expr {($y3 + $y1) / 2.0}]
    set ng [dict get $nrow gates]
    set pg [dict merge [dict get $prow1 gates] [dict get $prow2 gates]]
    lassign [dict get $ng B] xb - -
    lassign [dict get $ng T] xt wth -
    lassign [dict get $ng I] xi - -
    # the poly bar under the PMOS row that joins the tail gate column to both
    # precharge gates: 0.13 um under the lowest diffusion it passes
    set bar1 [expr {$yp - max($wpre, $bwp) / 2.0 - 0.13}]
    set bar0 [expr {$bar1 - 0.15}]
    set xpx [lindex [dict get $pg pre_x] 0]
    # the CLK pads on the tail columns; each input pad as near its gate's centre
    # as the CLK line allows (li1 0.17 um, poly 0.21 um apart)
    set clk_r [expr {$xt + 0.165}]
    set hin [expr {max($xi, $clk_r + 0.17 + 0.165, $xt + 0.135 + 0.21 + 0.135)}]
    # its column: where the pad's poly (0.27 um) lies over the gate, at least 0.15 um wide
    set cin0 [expr {max($hin - 0.135, $xi - $lin / 2.0)}]
    set cin1 [expr {min($hin + 0.135, $xi + $lin / 2.0)}]
    if {$cin1 - $cin0 < 0.15 - 1e-9} { error "cells/strongarm/layout.tcl: no room for the input pads beside the CLK line" }
    # p: NMOS and PMOS contacts
    set pstraight [expr {abs($pn - $pp) <= $sa::straight + 1e-9}]
    # x: NMOS contact (the row's end) and the PMOS contact(s)
    set xnx [lindex [lindex [on $nrow x] 0] 0]
    set xmc [lindex [lindex [on $prow2 x] 0] 0]

    foreach side {a b} {
        set s [expr {$side eq "a" ? -1 : 1}]
        set in [expr {$side eq "a" ? "INA" : "INB"}]
        set out [expr {$side eq "a" ? "Q" : "QN"}]
        set own [expr {$side eq "a" ? "xa" : "xb"}]
        set ylev [expr {$side eq "a" ? $y1 : $y2}]
        # devices, named by side, row and role
        dict for {name g} $ng {
            lassign $g x w l
            L::dev ${side}n_$name n $w $l [expr {$s * $x}] $yn
        }
        dict for {name g} $pg {
            lassign $g x w l
            L::dev ${side}p_$name p $w $l [expr {$s * $x}] $yp
        }
        # split contacts of one net joined in met1 along the row's centre
        foreach {row y} [list $nrow $yn $prow2 $yp] {
            foreach n {tail p x} {
                set cs [on $row $n]
                if {[llength $cs] == 2} {
                    L::hwire metal1 [expr {$s * [lindex $cs 0 0]}] [expr {$s * [lindex $cs 1 0]}] $y 0.23
                }
            }
        }
        # buffer column (own x), NMOS to PMOS
        set wbn [lindex [dict get $ng B] 1]
        set wbp [lindex [dict get $pg buf] 1]
        set bw [expr {max(0.15, $lb) / 2.0}]
        L::rect poly [expr {$s * $xb - $bw}] [expr {$yn + $wbn / 2.0}] [expr {$s * $xb + $bw}] [expr {$yp - $wbp / 2.0}]
        # latch column (other x): over the latch NMOS gate, up to the latch PMOS
        set wln [lindex [dict get $ng N] 1]
        set wlp [lindex [dict get $pg latch] 1]
        L::rect poly [expr {$s * $xs - $cw / 2.0}] [expr {$yn + $wln / 2.0}] [expr {$s * $xs + $cw / 2.0}] [expr {$yp - $wlp / 2.0}]
        # tail column (CLK) up to the bar; the bar to the precharge gates, each
        # of which reaches down to it
        set tw [expr {max(0.15, $lt) / 2.0}]
        L::rect poly [expr {$s * $xt - $tw}] [expr {$yn + $wth / 2.0}] [expr {$s * $xt + $tw}] $bar1
        L::rect poly [expr {$s * ($xt - $tw)}] $bar0 [expr {$s * ($xpx + $lpre / 2.0)}] $bar1
        foreach g {pre_p pre_x} {
            lassign [dict get $pg $g] x w l
            L::rect poly [expr {$s * $x - $l / 2.0}] $bar0 [expr {$s * $x + $l / 2.0}] [expr {$yp - $w / 2.0}]
        }
        L::polycon [expr {$s * $xt}] $y3
        # input column up to its pad at y3
        set win_ [lindex [dict get $ng I] 1]
        L::rect poly [expr {$s * $cin0}] [expr {$yn + $win_ / 2.0}] [expr {$s * $cin1}] $y3
        L::polycon [expr {$s * $hin}] $y3
        L::pin $in li1 [expr {$s * $hin - 0.085}] [expr {$y3 - 0.085}] [expr {$s * $hin + 0.085}] [expr {$y3 + 0.085}]

        # tail: met2 over the NMOS row from the tail half's contact across the axis
        set xtc [lindex [lindex [on $nrow tail] 0] 0]
        L::via1 [expr {$s * $xtc}] $yn
        # p: from the NMOS to the PMOS contact
        set wpn [lindex [lindex [on $nrow p] end] 1]
        set wpp [lindex [lindex [on $prow2 p] 0] 1]
        set plo [expr {min($pn, $pp) - 0.115}]
        set phi [expr {max($pn, $pp) + 0.115}]
        if {$pstraight} {
            # one riser wide enough for both contacts
            L::rect metal1 [expr {$s * $plo}] [expr {$yn + $wpn / 2.0 - 0.1}] [expr {$s * $phi}] [expr {$yp - $wpp / 2.0 + 0.1}]
            set plab [expr {($pn + $pp) / 2.0}]; set ylab $y3
        } else {
            # up from the NMOS contact to y3, across, up to the PMOS contact
            L::vwire metal1 [expr {$s * $pn}] [expr {$yn + $wpn / 2.0 - 0.1}] [expr {$y3 + 0.115}] 0.23
            L::rect metal1 [expr {$s * $plo}] [expr {$y3 - 0.115}] [expr {$s * $phi}] [expr {$y3 + 0.115}]
            L::vwire metal1 [expr {$s * $pp}] [expr {$y3 - 0.115}] [expr {$yp - $wpp / 2.0 + 0.1}] 0.23
            set plab $pp; set ylab [expr {($y3 + $y1) / 2.0}]
        }
        L::netlabel [expr {$side eq "a" ? "pa" : "pb"}] metal1 [expr {$s * $plab - 0.05}] [expr {$ylab - 0.05}] [expr {$s * $plab + 0.05}] [expr {$ylab + 0.05}]

        # own node x: NMOS drain (row end) up, PMOS drain(s) down to its level,
        # joined in met1 there; an mcon over the PMOS drain to the li1 line that
        # runs from it to the own buffer's gate and the other side's latch column
        set wxn [lindex [lindex [on $nrow x] 0] 1]
        set wxp [lindex [lindex [on $prow2 x] 0] 1]
        L::vwire metal1 [expr {$s * $xnx}] [expr {$yn + $wxn / 2.0 - 0.1}] [expr {$ylev + 0.115}] 0.23
        L::vwire metal1 [expr {$s * $xmc}] [expr {$ylev - 0.115}] [expr {$yp - $wxp / 2.0 + 0.1}] 0.23
        # (0.29 um high: the mcon's met1 reaches 0.06 um past it up and down, met1.5)
        L::rect metal1 [expr {$s * (min($xnx, $xmc) - 0.115)}] [expr {$ylev - 0.145}] \
            [expr {$s * (max($xnx, $xmc) + 0.115)}] [expr {$ylev + 0.145}]
        L::mcon [expr {$s * $xmc}] $ylev
        # the own buffer's pad sits 0.06 um toward the axis (away from the CLK pad below it)
        L::polycon [expr {$s * ($xb - 0.06)}] $ylev
        L::polycon [expr {-$s * $xs}] $ylev
        L::rect li1 [expr {$s * ($xmc + 0.085)}] [expr {$ylev - 0.085}] [expr {-$s * ($xs + 0.165)}] [expr {$ylev + 0.085}]
        L::netlabel $own metal1 [expr {$s * $xmc - 0.05}] [expr {$ylev - 0.05}] [expr {$s * $xmc + 0.05}] [expr {$ylev + 0.05}]

        # the dummies beside the latch devices, gates tied off: the NMOS one's
        # gate rises (at its outer end) to a pad at y3 whose li1 runs to its far
        # VGND contact (strapped to the rail as every VGND contact); the PMOS
        # one's gate falls to a pad at y2 on both sides, clear of the NMOS
        # dummy's pad at y3 under it (side a: 0.21 um of poly and 0.17 um of
        # li1 past its latch pad, where xb ends; side b: past the end of its
        # own xb line), its li1 up to its far VPWR contact
        lassign [dict get $ng D] xdn wdn ldn
        set xgc [lindex [lindex [on $nrow VGND] end] 0]
        set dcw [expr {min(0.27, $ldn)}]
        set xdpad [expr {max($xdn, $xdn + $ldn / 2.0 - 0.135)}]
        L::rect poly [expr {$s * ($xdpad - $dcw / 2.0)}] [expr {$yn + $wdn / 2.0}] [expr {$s * ($xdpad + $dcw / 2.0)}] $y3
        L::polycon [expr {$s * $xdpad}] $y3
        L::rect li1 [expr {$s * $xdpad}] [expr {$y3 - 0.085}] [expr {$s * $xgc}] [expr {$y3 + 0.085}]
        L::rect li1 [expr {$s * ($xgc - 0.085)}] $yn [expr {$s * ($xgc + 0.085)}] [expr {$y3 + 0.085}]
        lassign [dict get $pg dummy] xdp wdp ldp
        set xvc [lindex [lindex [on $prow2 VPWR] end] 0]
        set yoth $y2
        set xdpad [expr {max($xdp, $xs + 0.5)}]
        L::rect poly [expr {$s * ($xdp - $ldp / 2.0)}] $yoth [expr {$s * ($xdp + $ldp / 2.0)}] [expr {$yp - $wdp / 2.0}]
        L::polycon [expr {$s * $xdpad}] $yoth
        L::rect li1 [expr {$s * $xdpad}] [expr {$yoth - 0.085}] [expr {$s * ($xvc + 0.085)}] [expr {$yoth + 0.085}]
        L::rect li1 [expr {$s * ($xvc - 0.085)}] [expr {$yoth - 0.085}] [expr {$s * ($xvc + 0.085)}] $yp

        # output riser at Q's contacts (0.28 um from the axis); its pin between
        # the CLK line and xa's level, where nothing lies under the riser
        set wqn [lindex [lindex [on $nrow Q] 0] 1]
        set wqp [lindex [lindex [on $prow1 Q] 0] 1]
        L::vwire metal1 [expr {$s * $x0q}] [expr {$yn + $wqn / 2.0 - 0.1}] [expr {$yp - $wqp / 2.0 + 0.1}] 0.23
        L::pin $out metal1 [expr {$s * $x0q - 0.115}] [expr {$yq - 0.115}] [expr {$s * $x0q + 0.115}] [expr {$yq + 0.115}]
        # rail straps
        foreach c [on $nrow VGND] { L::vwire metal1 [expr {$s * [lindex $c 0]}] 0 $yn 0.23 }
        foreach c [concat [on $prow1 VPWR] [on $prow2 VPWR]] { L::vwire metal1 [expr {$s * [lindex $c 0]}] $yp $tap1 0.23 }
    }
    # the tail halves joined across the axis (met2, over the NMOS row)
    set xtc [lindex [lindex [on $nrow tail] 0] 0]
    L::hwire metal2 [expr {-$xtc - 0.16}] [expr {$xtc + 0.16}] $yn 0.26
    # the CLK line across both sides
    L::rect li1 [expr {-$clk_r}] [expr {$y3 - 0.085}] $clk_r [expr {$y3 + 0.085}]
    L::pin CLK li1 -0.085 [expr {$y3 - 0.085}] 0.085 [expr {$y3 + 0.085}]
    # n-well, n-tap strip and VPWR rail; p-tap guard ring and VGND rail; the
    # well reaches down over the generated PMOS devices' own wells (0.18 um past
    # their gates' end caps), which the row's breaks would leave apart
    L::frame $rows
    L::rect nwell [expr {-$nwx}] [expr {$yp - $wpmax / 2.0 - 0.31}] $nwx $nwy0

    # what the planted faults (tests/cases/faults/) damage, on side b
    set geo [dict create width [expr {2 * $rx1}] height $ry1 xmin [expr {-$rx1}] ymin 0 xmax $rx1 ymax $ry1 yn $yn \
        y1 $y1 y2 $y2 y3 $y3 yp $yp riser_x $x0q mcon_x $xmc in_x $hin]
    # an mcon and via1 on the input pad, clear of the CLK line's li1 and of the
    # met1 around it (the outputs and p): where the two input pads can be tied in met2
    set pl [expr {min($pn, $pp) - 0.115}]
    set xv [expr {min($hin + 0.085, $pl - 0.14 - 0.16)}]
    if {$pstraight && $xv - 0.085 >= $clk_r + 0.17 - 1e-9 && $xv + 0.085 >= $hin - 0.165
            && $xv - 0.16 >= $x0q + 0.115 + 0.14 - 1e-9} {
        dict set geo in_via_x $xv
    }
    # the W faults grow the NMOS run of side b that holds its latch NMOS, on
    # its top edge (the channel above it has room; the PMOS row lies at the
    # n-tap strip's 0.27 um); the L faults the latch PMOS of side b (lgate) or
    # its latch NMOS (ngate)
    foreach r [dict get $nrow runs] {
        lassign $r rx0 rx1 rw rg
        if {"N" in $rg} {
            dict set geo wrun [dict create type n w $rw top [expr {$yn + $rw / 2.0}] x0 $rx0 x1 $rx1 \
                gates [lmap g $rg { list [lindex [dict get $ng $g] 0] [lindex [dict get $ng $g] 2] }]]
        }
    }
    lassign [dict get $pg latch] lx lw ll
    dict set geo lgate [dict create type p x $lx l $ll y0 [expr {$yp - $lw / 2.0 - 0.13}] y1 [expr {$yp + $lw / 2.0 + 0.13}]]
    lassign [dict get $ng N] nx nw nl
    dict set geo ngate [dict create type n x $nx l $nl y0 [expr {$yn - $nw / 2.0 - 0.13}] y1 [expr {$yn + $nw / 2.0 + 0.13}]]
    dict set geo gates [dict create nmos [dict map {k v} $ng { lindex $v 0 }] pmos [dict map {k v} $pg { lindex $v 0 }]]
    return $geo
}
