# bank/bank_plan.tcl -- floorplan, placement and routing of the bank,
# in plain Tcl: the result is a list of instances and shapes that
# bank/bank_layout.tcl draws in Magic. Nothing here is typed twice: the netlist
# (nets, XOR tree, clock groups) comes from bank/bank.tcl, the entropy cell's
# pins from its Magic LEF (build/layout/<cell>/), the standard cells' pins from
# the kit's LEF, read in place.
#
# Floorplan (y up):
#   entropy row   N cells of the winner at pitch P, every other one mirrored
#                 about its vertical axis (sideways), VGND rail at the bottom
#                 edge, VPWR rail inside the top, both painted along the row
#   channel       horizontal met3 tracks (one net per track interval)
#   std row       one sky130_fd_sc_hd row (VGND at y = 0, VPWR at y = 2.72);
#                 segment k (under cell k, P wide) holds a tap, the XOR of
#                 gap k (the XOR tree is in order: the gate whose inputs split
#                 the cells between k and k+1) and, in one odd segment of each
#                 group of cells (bank::group), the group's clock driver; the tail (clock
#                 gate, root buffer, sampling inverter, the two flops) sits in
#                 the middle, between cells N/2-1 and N/2, beside the tree's
#                 root, and the ports CLK, EN, OUT, VALID leave from it at the
#                 bottom edge on met2
#   power         met2 straps in every even segment (VGND at x_k - 2.76, VPWR
#                 at x_k + 2.76, where the entropy row has no pin), joining
#                 the std row's rails to the entropy row's
# Routing: every pin is reached by a vertical met2 stub from its access point
# (mcon + via1 on a li1 pin, via1 on a met1 pin) to its net's met3 track (via2).
# Access points avoid every other net's stub x (0.46 um apart at least), so the
# tracks are a pure interval packing (left-edge algorithm, one met3 track per
# net). The channel is as tall as the packing needs.

source [file join [file dirname [file normalize [info script]]] bank.tcl]

namespace eval bplan {
    variable P 6.90          ;# cell pitch = 15 hd sites
    variable site 0.46
    variable rowh 2.72
    variable sep 0.46        ;# least distance between two stubs of different nets
    variable stubw 0.28      ;# met2 stub width
    variable trackw 0.34     ;# met3 track width
    variable tpitch 0.68     ;# met3 track pitch
    variable strap_dx 2.76   ;# power straps at x_k -+ strap_dx
    variable strapw 0.30
}

proc bplan::r5 {x} { expr {round($x / 0.005) * 0.005} }

# --- LEF reading ------------------------------------------------------------

# Parse one MACRO of a LEF file: dict size {w h} origin {x y}
# pins {name {layer {rect ...}}} obs {layer {rect ...}}.
proc bplan::lef_macro {file macro} {
    set fh [open $file]; set t [read $fh]; close $fh
    set start [string first "MACRO $macro\n" $t]
    if {$start < 0} { error "no MACRO $macro in $file" }
    set end [string first "END $macro\n" $t $start]
    set body [string range $t $start $end]
    set out [dict create origin {0 0}]
    set pins [dict create]; set obs [dict create]
    set pin ""; set inobs 0; set layer ""
    foreach line [split $body \n] {
        set w [string trim [string map {; ""} $line]]
        switch -regexp -matchvar m -- $w {
            {^SIZE ([-0-9.]+) BY ([-0-9.]+)} { dict set out size [list [lindex $m 1] [lindex $m 2]] }
            {^ORIGIN ([-0-9.]+) ([-0-9.]+)} { dict set out origin [list [lindex $m 1] [lindex $m 2]] }
            {^PIN (\S+)} { set pin [lindex $m 1]; set inobs 0; dict set pins $pin {} }
            {^OBS} { set inobs 1; set pin "" }
            {^LAYER (\S+)} { set layer [lindex $m 1] }
            {^RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)} {
                set r [lrange $m 1 4]
                if {$inobs} {
                    dict lappend obs $layer $r
                } elseif {$pin ne ""} {
                    set d [dict get $pins $pin]
                    dict lappend d $layer $r
                    dict set pins $pin $d
                }
            }
        }
    }
    dict set out pins $pins
    dict set out obs $obs
    return $out
}

proc bplan::hd_lef {} {
    file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef
}

# Cached standard-cell macros.
proc bplan::hd_macro {cell} {
    variable hdcache
    if {![info exists hdcache($cell)]} {
        set hdcache($cell) [lef_macro [hd_lef] sky130_fd_sc_hd__$cell]
    }
    return $hdcache($cell)
}

# --- access points ------------------------------------------------------------

# Distance between two rectangles (0 when they touch or overlap).
proc bplan::rdist {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0.0, max($bx0 - $ax1, $ax0 - $bx1))}]
    set dy [expr {max(0.0, max($by0 - $ay1, $ay0 - $by1))}]
    expr {hypot($dx, $dy)}
}

# The met1 landing of an access point: 0.26 x 0.34 (encloses an mcon and a via1).
proc bplan::pad {x y} { list [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}] }

# Is the rectangle of half-sides hx, hy at (x, y) covered by the union of rects?
# (nine sample points: corners, edge middles, centre)
proc bplan::covered {rects x y hx hy} {
    foreach dx [list -$hx 0 $hx] {
        foreach dy [list -$hy 0 $hy] {
            set px [expr {$x + $dx}]; set py [expr {$y + $dy}]
            set in 0
            foreach r $rects {
                lassign $r x0 y0 x1 y1
                if {$px >= $x0 - 1e-9 && $px <= $x1 + 1e-9 && $py >= $y0 - 1e-9 && $py <= $y1 + 1e-9} { set in 1; break }
            }
            if {!$in} { return 0 }
        }
    }
    return 1
}

# Candidate access points of one pin of a standard cell (cell coordinates):
# {x y layer} with the landing clear (0.14 um) of every met1 shape that is not
# this pin's, sorted by preference (nearest the cell's middle height).
proc bplan::candidates {m pin} {
    set shapes [dict get $m pins $pin]
    set foreign {}
    dict for {p d} [dict get $m pins] {
        if {$p eq $pin || ![dict exists $d met1]} continue
        lappend foreign {*}[dict get $d met1]
    }
    if {[dict exists $m obs met1]} { lappend foreign {*}[dict get $m obs met1] }
    set layer [expr {[dict exists $shapes met1] ? "met1" : "li1"}]
    set half [expr {$layer eq "li1" ? 0.085 : 0.075}]
    set rects [dict get $shapes $layer]
    set bx0 [tcl::mathfunc::min {*}[lmap r $rects { lindex $r 0 }]]
    set by0 [tcl::mathfunc::min {*}[lmap r $rects { lindex $r 1 }]]
    set bx1 [tcl::mathfunc::max {*}[lmap r $rects { lindex $r 2 }]]
    set by1 [tcl::mathfunc::max {*}[lmap r $rects { lindex $r 3 }]]
    set c {}
    for {set x [expr {$bx0 + $half}]} {$x <= $bx1 - $half + 1e-9} {set x [expr {$x + 0.025}]} {
        for {set y [expr {$by0 + $half}]} {$y <= $by1 - $half + 1e-9} {set y [expr {$y + 0.025}]} {
            set x [r5 $x]; set y [r5 $y]
            if {$y < 0.55 || $y > 2.17} continue
            if {![covered $rects $x $y $half $half]} continue
            # a met1 pin lands its via1 directly (the via's own 0.26 square),
            # best where the pin's metal encloses the cut by 0.055 and by 0.085
            # on one pair of sides (via.4a, via.5a), or by 0.085 along one axis;
            # otherwise with a 0.32 x 0.26 landing of its own (layer met1p)
            set rank [expr {abs($y - 1.36)}]
            set pd [pad $x $y]
            if {$layer eq "met1"} {
                set pd [list [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
                if {[covered $rects $x $y 0.13 0.16] || [covered $rects $x $y 0.16 0.13]} {
                } elseif {[covered $rects $x $y 0.16 0.075] || [covered $rects $x $y 0.075 0.16]} {
                    set rank [expr {$rank + 10}]
                } else {
                    set rank [expr {$rank + 20}]
                    set layer met1p
                    set pd [list [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]]
                }
            }
            set ok 1
            foreach f $foreign { if {[rdist $pd $f] < 0.14} { set ok 0; break } }
            if {$ok} { lappend c [list $x $y $layer $rank] }
            set layer [expr {$layer eq "met1p" ? "met1" : $layer}]
        }
    }
    lmap e [lsort -real -index 3 $c] { lrange $e 0 2 }
}

# Choose one access point per signal pin of an instance at x0 (row at y = 0,
# orientation N): every chosen x at least sep from the others and from the
# forbidden x list (stubs of other nets). Returns dict pin -> {x y layer} in
# bank coordinates.
proc bplan::access {cell x0 pins forbid} {
    variable sep
    set m [hd_macro $cell]
    set cand {}
    foreach p $pins {
        set l {}
        foreach c [candidates $m $p] {
            set x [r5 [expr {$x0 + [lindex $c 0]}]]
            set ok 1
            foreach f $forbid { if {abs($x - $f) < $sep - 1e-9} { set ok 0; break } }
            if {$ok} { lappend l [list $x [lindex $c 1] [lindex $c 2]] }
        }
        if {![llength $l]} { error "bank plan: no access point for $cell/$p at x = $x0 clear of the other nets' stubs" }
        lappend cand $l
    }
    set pick [pick_apart $cand {}]
    if {$pick eq "none"} { error "bank plan: the pins of $cell at x = $x0 cannot be reached $sep um apart" }
    set out [dict create]
    foreach p $pins c $pick { dict set out $p $c }
    return $out
}

# Backtracking: one candidate from each list, pairwise x at least sep apart.
proc bplan::pick_apart {lists chosen} {
    variable sep
    if {![llength $lists]} { return $chosen }
    foreach c [lindex $lists 0] {
        set ok 1
        foreach o $chosen { if {abs([lindex $c 0] - [lindex $o 0]) < $sep - 1e-9} { set ok 0; break } }
        if {!$ok} continue
        set r [pick_apart [lrange $lists 1 end] [concat $chosen [list $c]]]
        if {$r ne "none"} { return $r }
    }
    return none
}

# --- the XOR tree in order ------------------------------------------------------

# For each gate {a b t} of bank::tree: the gap it sits under (its left input's
# last cell). Returns dict t -> gap.
proc bplan::tree_gaps {n} {
    lassign [bank::tree $n] gates root
    set last [dict create]
    for {set i 0} {$i < $n} {incr i} { dict set last q$i $i }
    set gap [dict create]
    foreach {a b t} $gates {
        dict set gap $t [dict get $last $a]
        dict set last $t [dict get $last $b]
    }
    list $gates $root $gap
}

# --- the plan -------------------------------------------------------------------

# S: spec; top: topology (a latch); n: cells; cellgeo: the cell's result.tcl
# geometry; celllef: the cell's LEF file. Returns a dict:
#   insts   {name master x y orient}  (x y: placement of the master's origin)
#   shapes  {layer x0 y0 x1 y1}
#   labels  {name layer x0 y0 x1 y1 port}
#   info    figures (pitch, tracks, channel, bbox, ...)
proc bplan::plan {S top n cellgeo celllef} {
    variable P; variable site; variable rowh; variable sep; variable stubw
    variable trackw; variable tpitch; variable strap_dx; variable strapw
    set group $bank::group
    set c [dict get $S cells $top]
    if {[dict get $c kind] ne "latch"} { error "bank layout: only latch cells are supported (the bank topology is '$top')" }
    set sub [dict get $c subckt]
    set cm [lef_macro $celllef $sub]
    set rest [dict get $c rest]
    lassign [tree_gaps $n] gates root gapof
    set ng [expr {($n + $group - 1) / $group}]
    set drv [expr {$rest == 1 ? "clkinv_4" : "clkbuf_4"}]
    set drvout [expr {$rest == 1 ? "Y" : "X"}]

    # --- the tail (clock gate, root buffer, sampling inverter, flops), placed in
    # the middle of the row, between cells n/2-1 and n/2, where the tree's root
    # is: {master inst nets sites}
    set tail [list \
        tapvpwrvgnd_1 tapt0 {} 1 \
        dlclkp_1 icg {CLK CLK GATE EN GCLK gclk0} 14 \
        clkbuf_8 croot {A gclk0 X gclk} 11 \
        tapvpwrvgnd_1 tapt1 {} 1 \
        clkinv_1 sinv {A gclk Y sclk} 3 \
        dfxtp_1 sff [list CLK sclk D $root Q OUT] 16 \
        tapvpwrvgnd_1 tapt2 {} 1 \
        dfrtp_1 vff {CLK sclk D EN RESET_B EN Q VALID} 20 \
        tapvpwrvgnd_1 tapt3 {} 1]
    set wt 0
    foreach {m inst nets w} $tail { incr wt [expr {$w + 1}] }
    set split [expr {$n / 2}]
    # first site of segment k (15 sites = the pitch)
    set seg0 {}
    for {set k 0} {$k < $n} {incr k} { lappend seg0 [expr {$k * 15 + ($k >= $split ? $wt : 0)}] }

    # --- entropy row: cell centres, pins (y relative to the row's bottom, Yc) -------
    set y3 [dict get $cellgeo y3]
    set qrect [lindex [dict get $cm pins Q met1] 0]
    set qx [expr {([lindex $qrect 0] + [lindex $qrect 2]) / 2.0}]
    set qy [r5 [expr {[lindex $qrect 1] + 0.28}]]
    set top_pins {}   ;# {net x yrel}
    set cells {}
    for {set k 0} {$k < $n} {incr k} {
        set xk [r5 [expr {[lindex $seg0 $k] * $site + $P / 2.0}]]
        set flip [expr {$k % 2}]
        lappend cells [list $k $xk $flip]
        lappend top_pins [list q$k [r5 [expr {$xk + ($flip ? -$qx : $qx)}]] $qy]
        lappend top_pins [list ck[expr {$k / $group}] $xk $y3]
    }
    set xend [expr {($n * 15 + $wt) * $site}]

    # --- power straps (every even segment) --------------------------------------
    set straps {}
    for {set k 0} {$k < $n} {incr k 2} {
        set xk [lindex $cells $k 1]
        lappend straps [list VGND [r5 [expr {$xk - $strap_dx}]]] [list VPWR [r5 [expr {$xk + $strap_dx}]]]
    }

    # --- std row ---------------------------------------------------------------
    set insts {}
    set bot_pins {}   ;# {net x y layer}
    set forbid_all [concat [lmap p $top_pins { lindex $p 1 }] [lmap s $straps { lindex $s 1 }]]
    set xorgap [dict create]
    set lv [bank::levels $gates]
    foreach {a b t} $gates { dict set xorgap [dict get $gapof $t] [list $a $b $t] }
    set drvseg [dict create]
    for {set g 0} {$g < $ng} {incr g} {
        set lo [expr {$g * $group}]; set hi [expr {min($n, $lo + $group) - 1}]
        # an odd segment near the middle of the group
        set s [expr {($lo + $hi) / 2}]
        if {$s % 2 == 0} { incr s }
        if {$s > $hi} { set s $hi }
        dict set drvseg $s $g
    }
    set row {}   ;# {master site inst nets}  nets: pin -> net
    for {set k 0} {$k < $n} {incr k} {
        set s0 [lindex $seg0 $k]
        set xc ""
        if {[dict exists $xorgap $k]} {
            lassign [dict get $xorgap $k] a b t
            set xc [bank::xor_cell [dict get $lv $t]]
        }
        # site offsets chosen so that the XOR's and the driver's pins fall
        # between the entropy cell's stubs and the straps: an even segment
        # holds the straps (tap, fill, xor2_1 at site 4); an odd one an XOR at
        # site 0 (xor2_1, then the tap and the group's clock driver, or xor2_2,
        # then the tap)
        if {$k % 2 == 0} {
            if {$xc ne "" && $xc ne "xor2_1"} { error "bank plan: no room for $xc in the even segment $k" }
            lappend row [list tapvpwrvgnd_1 $s0 tap$k {}]
            set xs [expr {$s0 + 4}]
        } else {
            set w [expr {$xc eq "xor2_2" ? 13 : 7}]
            if {$w == 13 && [dict exists $drvseg $k]} { error "bank plan: no room for xor2_2 and the clock driver in segment $k" }
            lappend row [list tapvpwrvgnd_1 [expr {$s0 + $w}] tap$k {}]
            set xs $s0
        }
        if {$xc ne ""} {
            lappend row [list $xc $xs x[string range $t 1 end] [dict create A $a B $b X $t]]
        }
        if {[dict exists $drvseg $k]} {
            set g [dict get $drvseg $k]
            lappend row [list $drv [expr {$s0 + 8}] cg$g [dict create A gclk $drvout ck$g]]
        }
    }
    set s [expr {$split * 15}]
    foreach {m inst nets w} $tail {
        lappend row [list $m $s $inst $nets]
        incr s [expr {$w + 1}]
    }
    set s [expr {$n * 15 + $wt}]
    set send $s
    # fill every free site
    set occ [dict create]
    foreach r $row {
        lassign $r m idx
        set w [expr {int(round([lindex [dict get [hd_macro $m] size] 0] / $site))}]
        for {set i 0} {$i < $w} {incr i} {
            if {[dict exists $occ [expr {$idx + $i}]]} { error "bank plan: std cells overlap at site [expr {$idx + $i}] ($m)" }
            dict set occ [expr {$idx + $i}] 1
        }
    }
    set i 0
    while {$i < $send} {
        if {[dict exists $occ $i]} { incr i; continue }
        set j $i
        while {$j < $send && ![dict exists $occ $j] && $j - $i < 8} { incr j }
        set w [expr {$j - $i}]
        foreach f {8 4 2 1} {
            while {$w >= $f} {
                lappend row [list fill_$f $i fill$i {}]
                incr i $f; incr w -$f
            }
        }
    }
    # access points (std pins avoid the entropy stubs, the straps and each other)
    set xs_bottom {}
    foreach r $row {
        lassign $r m idx inst nets
        set x0 [r5 [expr {$idx * $site}]]
        lappend insts [list $inst sky130_fd_sc_hd__$m $x0 0 N]
        if {![dict size $nets]} continue
        set ap [access $m $x0 [dict keys $nets] [concat $forbid_all $xs_bottom]]
        dict for {pin net} $nets {
            lassign [dict get $ap $pin] x y layer
            lappend bot_pins [list $net $x $y $layer]
            lappend xs_bottom $x
        }
    }
    # every two stubs of different nets at least sep apart in x (a check of the above)
    set allx [concat [lmap p $top_pins { list [lindex $p 0] [lindex $p 1] }] \
                     [lmap p $bot_pins { list [lindex $p 0] [lindex $p 1] }] \
                     [lmap s $straps { list [lindex $s 0] [lindex $s 1] }]]
    set allx [lsort -real -index 1 $allx]
    for {set i 1} {$i < [llength $allx]} {incr i} {
        lassign [lindex $allx [expr {$i - 1}]] na xa
        lassign [lindex $allx $i] nb xb
        if {$na ne $nb && $xb - $xa < $sep - 1e-9} { error "bank plan: stubs of $na and $nb only [format %.3f [expr {$xb - $xa}]] um apart" }
    }

    # --- tracks: left-edge interval packing ------------------------------------------
    set xright [r5 [expr {max($send * $site, $xend)}]]
    set nets [dict create]
    foreach p $top_pins { dict lappend nets [lindex $p 0] [lindex $p 1] }
    foreach p $bot_pins { dict lappend nets [lindex $p 0] [lindex $p 1] }
    # the ports leave at the bottom edge, straight below one of their pins in
    # the tail (met2); a port with one pin needs no track
    set ports {CLK EN OUT VALID}
    set iv {}
    dict for {net xs} $nets {
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.17}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.17}]
        if {$x1 - $x0 < 0.8} { set x1 [expr {$x0 + 0.8}] }
        if {[llength $xs] < 2} {
            if {$net in $ports} continue
            error "bank plan: net $net has one pin"
        }
        lappend iv [list $net [r5 $x0] [r5 $x1]]
    }
    set tracks {}   ;# per track: right end of its last interval
    set trackof [dict create]
    foreach e [lsort -real -index 1 $iv] {
        lassign $e net x0 x1
        set t 0
        while {$t < [llength $tracks] && [lindex $tracks $t] + 0.30 > $x0 - 1e-9} { incr t }
        if {$t == [llength $tracks]} { lappend tracks $x1 } else { lset tracks $t $x1 }
        dict set trackof $net [list $t $x0 $x1]
    }
    set ntr [llength $tracks]
    # tracks from just above the std row's pins up; the entropy row above them
    set ytr0 2.30
    set Yc [r5 [expr {max(3.80, $ytr0 + ($ntr - 1) * $tpitch + $trackw / 2.0 + 0.60)}]]
    set ytrack {}
    for {set t 0} {$t < $ntr} {incr t} { lappend ytrack [r5 [expr {$ytr0 + $t * $tpitch}]] }

    # --- shapes ---------------------------------------------------------------------
    set shapes {}
    set labels {}
    # entropy cells
    foreach e $cells {
        lassign $e k xk flip
        lappend insts [list C$k $sub $xk $Yc [expr {$flip ? "FN" : "N"}]]
        # S-R strap on li1 over the two input pads, CK contact at the axis
        lappend shapes [list li1 [expr {$xk - 0.825}] [expr {$Yc + $y3 - 0.085}] [expr {$xk + 0.825}] [expr {$Yc + $y3 + 0.085}]]
    }
    # rails of the entropy row, along the whole row
    set cw [lindex [dict get $cm size] 0]
    set vp [lindex [dict get $cm pins VPWR met1] 0]
    lappend shapes [list met1 0 $Yc $xend [expr {$Yc + 0.29}]]
    lappend shapes [list met1 0 [expr {$Yc + [lindex $vp 1]}] $xend [expr {$Yc + [lindex $vp 3]}]]
    set yvp [expr {$Yc + ([lindex $vp 1] + [lindex $vp 3]) / 2.0}]
    # straps
    foreach s $straps {
        lassign $s net x
        if {$net eq "VGND"} { set y0 0.0; set y1 [expr {$Yc + 0.145}] } else { set y0 $rowh; set y1 $yvp }
        lappend shapes [list met2 [expr {$x - $strapw / 2}] [expr {$y0 - 0.16}] [expr {$x + $strapw / 2}] [expr {$y1 + 0.16}]]
        foreach y [list $y0 $y1] {
            lappend shapes [list via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
            lappend shapes [list met1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]]
        }
    }
    # stubs, vias and tracks
    set hw [expr {$stubw / 2.0}]
    foreach p $top_pins {
        lassign $p net x yrel
        set y [expr {$Yc + $yrel}]
        lassign [dict get $trackof $net] t
        set yt [lindex $ytrack $t]
        if {[string match ck* $net]} {
            lappend shapes [list mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]]
        }
        lappend shapes [list met1 {*}[pad $x $y]]
        lappend shapes [list via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
        lappend shapes [list met2 [expr {$x - $hw}] [expr {$yt - 0.185}] [expr {$x + $hw}] [expr {$y + 0.17}]]
        lappend shapes [list via2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]]
    }
    set portpin [dict create]
    foreach p $bot_pins {
        lassign $p net x y layer
        if {$net in $ports && ![dict exists $portpin $net]} {
            # the port: a met2 run from this pin down to the bottom edge
            dict set portpin $net $x
            lappend shapes [list met2 [expr {$x - $hw}] -0.24 [expr {$x + $hw}] $y]
            lappend labels [list $net met2 [expr {$x - $hw}] -0.24 [expr {$x + $hw}] 0.24 1]
        }
        if {![dict exists $trackof $net]} {
            # no track: the access point's landing on met2 alone
            set yt $y
        } else {
            lassign [dict get $trackof $net] t
            set yt [lindex $ytrack $t]
        }
        if {$layer eq "li1"} {
            lappend shapes [list mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]]
            lappend shapes [list met1 {*}[pad $x $y]]
        } elseif {$layer eq "met1p"} {
            lappend shapes [list met1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]]
        }
        lappend shapes [list via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
        lappend shapes [list met2 [expr {$x - $hw}] [expr {min($y, $yt) - 0.185}] [expr {$x + $hw}] [expr {max($y, $yt) + 0.185}]]
        if {[dict exists $trackof $net]} {
            lappend shapes [list via2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]]
        }
    }
    dict for {net e} $trackof {
        lassign $e t x0 x1
        set yt [lindex $ytrack $t]
        lappend shapes [list met3 $x0 [expr {$yt - $trackw / 2}] $x1 [expr {$yt + $trackw / 2}]]
    }
    # the rail pins on the first pair of straps (parent paint, so the labels
    # name the nets the straps join)
    foreach s [lrange $straps 0 1] {
        lassign $s net x
        set y [expr {$net eq "VGND" ? 0.0 : $rowh}]
        lappend labels [list $net met2 [expr {$x - $strapw / 2}] [expr {$y + 0.3}] [expr {$x + $strapw / 2}] [expr {$y + 0.9}] 1]
    }
    # net names on the tracks, so that the extracted netlists name them
    dict for {net e} $trackof {
        if {$net in $ports} continue
        lassign $e t x0 x1
        set yt [lindex $ytrack $t]
        lappend labels [list $net met3 $x0 [expr {$yt - $trackw / 2}] [expr {$x0 + 0.3}] [expr {$yt + $trackw / 2}] 0]
    }
    # the pins numbered in the order of the netlist's .subckt line (LVS
    # compares the two orders)
    if {![regexp -line {^\.subckt \S+ (.*)$} [bank::netlist $S $top $n] -> order]} { error "bank plan: no .subckt line in the bank netlist" }
    set pins {}
    foreach net $order {
        set l [lsearch -all -inline -index 0 [lmap l $labels { if {[lindex $l end]} { set l } else continue }] $net]
        if {[llength $l] != 1} { error "bank plan: [llength $l] pins for port $net" }
        lappend pins [lindex $l 0]
    }
    set labels [concat $pins [lmap l $labels { if {[lindex $l end]} continue else { set l } }]]
    set shapes [lmap s $shapes { list [lindex $s 0] {*}[lmap v [lrange $s 1 4] { r5 $v }] }]
    set ytop [expr {$Yc + [lindex [dict get $cm size] 1]}]
    dict create insts $insts shapes $shapes labels $labels \
        info [dict create pitch $P cells $n tracks $ntr Yc $Yc channel [expr {$Yc - $rowh}] \
              width $xright height $ytop sub $sub root $root groups $ng \
              edge_cells [list 0 [expr {$n - 1}]] centre_cell [expr {$n / 2}]]
}
