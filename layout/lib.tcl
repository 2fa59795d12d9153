# layout/lib.tcl -- drawing helpers for rastab's Magic Tcl layouts (run inside
# Magic: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc).
#
# Coordinates are in um; Magic's internal grid for sky130 is 5 nm (magscale 1 2).
# Devices come from the kit's generator (magic::gencell); everything else --
# placement, poly, contacts, li1/met1/met2 routing, taps, wells, labels -- is
# drawn here.

namespace eval L {
    variable grid 0.005
}

# um -> internal units (5 nm), snapped to the grid.
proc L::u {x} { expr {int(round($x / $::L::grid))} }

proc L::box {x0 y0 x1 y1} {
    magic::box values [u [expr {min($x0,$x1)}]] [u [expr {min($y0,$y1)}]] [u [expr {max($x0,$x1)}]] [u [expr {max($y0,$y1)}]]
}

proc L::rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    magic::paint $layer
}

# A device from the kit's generator, centred at (x, y). Bare gate (no gate
# contacts: the gates are joined by drawn poly), contacts and li1/met1 on both
# diffusions. Returns the instance name.
proc L::dev {name type w l x y} {
    set model [expr {$type eq "n" ? "sky130::sky130_fd_pr__nfet_01v8" : "sky130::sky130_fd_pr__pfet_01v8"}]
    # generated bounding box: diffusion half-width l/2 + 0.29 (contact column),
    # half-height w/2 + 0.13 (poly end cap); a pfet's includes its n-well (0.18)
    set nw [expr {$type eq "p" ? 0.18 : 0.0}]
    set hw [expr {$l / 2.0 + 0.29 + $nw}]
    set hh [expr {$w / 2.0 + 0.13 + $nw}]
    box [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x - $hw}] [expr {$y - $hh}]
    magic::gencell $model $name w $w l $l nf 1 m 1 guard 0 topc 0 botc 0 \
        viasrc 100 viadrn 100 viagate 0 full_metal 1 doverlap 1
    return $name
}

# Poly contact with its li1 pad at (x, y): poly head 0.27 x 0.33, polycont 0.17.
proc L::polycon {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li1 [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# li1 -> met1 contact (mcon) at (x, y) with its met1 landing.
proc L::mcon {x y} {
    rect li1 [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
}

# met1 -> met2 via at (x, y) with both landings. Magic writes a via1 cut to
# GDS only where the via region holds the cut (0.15 um) with its 0.055 um
# border all round, so the region is 0.26 um square; the metals reach 0.03 um
# further left and right (0.085 um enclosure of the cut on one pair of sides).
proc L::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Horizontal / vertical wires of a given width, centred on the line.
proc L::hwire {layer x0 x1 y w} { rect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}] }
proc L::vwire {layer x y0 y1 w} { rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1 }

# A tap strip (ptap or ntap) from (x0, y0) to (x1, y1), with contacts every
# 0.34 um along its length, li1 over it. Strips shorter than one contact get one.
proc L::tap {kind x0 y0 x1 y1} {
    set t [expr {$kind eq "p" ? "ptap" : "ntap"}]
    set c [expr {$kind eq "p" ? "ptapc" : "ntapc"}]
    rect $t $x0 $y0 $x1 $y1
    rect li1 $x0 $y0 $x1 $y1
    set horiz [expr {($x1 - $x0) >= ($y1 - $y0)}]
    if {$horiz} {
        set len [expr {$x1 - $x0}]; set yc [expr {($y0 + $y1) / 2.0}]
        set n [expr {max(1, int(floor(($len - 0.12) / 0.34)))}]
        set start [expr {($x0 + $x1) / 2.0 - ($n - 1) * 0.17}]
        for {set i 0} {$i < $n} {incr i} {
            set xc [expr {$start + $i * 0.34}]
            rect $c [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
        }
    } else {
        set len [expr {$y1 - $y0}]; set xc [expr {($x0 + $x1) / 2.0}]
        set n [expr {max(1, int(floor(($len - 0.12) / 0.34)))}]
        set start [expr {($y0 + $y1) / 2.0 - ($n - 1) * 0.17}]
        for {set i 0} {$i < $n} {incr i} {
            set yc [expr {$start + $i * 0.34}]
            rect $c [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
        }
    }
}

# mcons along a horizontal li1 strip to a met1 rail above it (every 0.38 um).
proc L::mcon_row {x0 x1 y} {
    set n [expr {max(1, int(floor(($x1 - $x0 - 0.12) / 0.38)))}]
    set start [expr {($x0 + $x1) / 2.0 - ($n - 1) * 0.19}]
    for {set i 0} {$i < $n} {incr i} {
        set xc [expr {$start + $i * 0.38}]
        rect mcon [expr {$xc - 0.085}] [expr {$y - 0.085}] [expr {$xc + 0.085}] [expr {$y + 0.085}]
    }
}

# The vertical plan every cell shares, from the bottom: the guard ring's edge
# (ring), the NMOS row centred at yn (devices up to wnmax wide), `levels`
# routing levels 0.46 um apart in the channel (the first 0.35 um above the
# NMOS row), the PMOS row centred at yp (up to wpmax wide), the n-tap strip
# tap0..tap1; the n-well around the PMOS row and the strip (x within
# +-(xd + 0.18)); and the guard ring 0.13 um outside the well (inner x +-rx0,
# outer x +-rx1, top ry1). gn: the ring's edge to the NMOS diffusion, gp: the
# PMOS diffusion to the n-tap strip (both at least difftap.3's 0.27 um).
# Returns a dict: ring yn ntop levels pbot yp ptop tap0 tap1 xd nwx nwy0 nwy1
# rx0 rx1 ry1.
proc L::rows {wnmax wpmax nlevels xd {gn 0.34} {gp 0.30}} {
    set ring 0.29
    set yn [expr {$ring + $gn + $wnmax / 2.0}]
    set ntop [expr {$yn + $wnmax / 2.0}]
    set y [expr {$ntop + 0.35}]
    set levels [list $y]
    for {set i 1} {$i < $nlevels} {incr i} { set y [expr {$y + 0.46}]; lappend levels $y }
    set pbot [expr {$y + 0.33}]
    set yp [expr {$pbot + $wpmax / 2.0}]
    set ptop [expr {$yp + $wpmax / 2.0}]
    set tap0 [expr {$ptop + $gp}]
    set tap1 [expr {$tap0 + 0.29}]
    set nwx [expr {$xd + 0.18}]
    set nwy1 [expr {$tap1 + 0.18}]
    set rx0 [expr {$nwx + 0.13}]
    dict create ring $ring yn $yn ntop $ntop levels $levels pbot $pbot yp $yp ptop $ptop tap0 $tap0 tap1 $tap1 \
        xd $xd nwx $nwx nwy0 [expr {$pbot - 0.18}] nwy1 $nwy1 \
        rx0 $rx0 rx1 [expr {$rx0 + $ring}] ry1 [expr {$nwy1 + 0.13 + $ring}]
}

# The frame every cell shares, symmetric about x = 0, from the plan of L::rows:
# the n-well (x within +-nwx, y nwy0..nwy1) with its n-tap strip (x within +-xd,
# y tap0..tap1) under the VPWR rail, and the closed p-tap guard ring (outer x
# +-rx1, inner x +-rx0, y 0..ry1, edges ring wide) with the VGND rail on its
# bottom edge; the rails' pins on the axis.
proc L::frame {rows} {
    dict with rows {}
    rect nwell [expr {-$nwx}] $nwy0 $nwx $nwy1
    tap n [expr {-$xd}] $tap0 $xd $tap1
    rect metal1 [expr {-$xd}] [expr {$tap0 - 0.025}] $xd [expr {$tap1 + 0.025}]
    mcon_row [expr {-$xd}] $xd [expr {($tap0 + $tap1) / 2.0}]
    tap p [expr {-$rx1}] 0 $rx1 $ring
    tap p [expr {-$rx1}] [expr {$ry1 - $ring}] $rx1 $ry1
    tap p [expr {-$rx1}] $ring [expr {-$rx0}] [expr {$ry1 - $ring}]
    tap p $rx0 $ring $rx1 [expr {$ry1 - $ring}]
    rect metal1 [expr {-$rx1}] 0 $rx1 $ring
    mcon_row [expr {-$rx1}] $rx1 [expr {$ring / 2.0}]
    pin VPWR metal1 -0.5 $tap0 0.5 $tap1
    pin VGND metal1 -0.5 0 0.5 $ring
}

# A net name (not a port): label on a layer over a rectangle, so that the
# extracted netlists name the net (the benches refer to xa, xb, pa, pb).
proc L::netlabel {name layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    magic::label $name c $layer
}

# A pin: label on a layer over a rectangle, made a port.
proc L::pin {name layer x0 y0 x1 y1 {idx ""}} {
    box $x0 $y0 $x1 $y1
    magic::label $name c $layer
    magic::port make
    if {$idx ne ""} { magic::port index $idx }
}

# The pin order of a cell kind, as in its schematic subcircuit (README: pins).
proc L::port_order {kind} {
    expr {$kind eq "latch" ? {S R Q QN VPWR VGND} : {CLK INA INB Q QN VPWR VGND}}
}

# Magic DRC error count from "drc listall why" (not "drc count").
proc L::drc_errors {} {
    magic::select top cell
    magic::drc check
    magic::drc catchup
    set n 0
    set why [magic::drc listall why]
    foreach {msg boxes} $why { incr n [llength $boxes] }
    list $n $why
}

# A Magic DRC report: the count, each rule with its count and up to five
# boxes (um), and a closing line; layout/layout.tcl (lay::magic_drc) refuses
# a report without it.
proc L::drc_report {file n why} {
    set fh [open $file w]
    puts $fh "magic drc(full) errors: $n"
    foreach {msg boxes} $why {
        puts $fh "[llength $boxes]  $msg"
        foreach b [lrange $boxes 0 4] { puts $fh "    at [lmap v $b {expr {$v * 0.005}}] um" }
    }
    puts $fh "end of magic drc report"
    close $fh
}

# A result dict, written whole or not at all (a run that stops midway leaves
# no result behind).
proc L::write_result {file d} {
    set fh [open $file.tmp w]; puts $fh $d; close $fh
    file rename -force $file.tmp $file
}

# Read dir/top.gds into a fresh Magic working in dir/sub (emptied first),
# with top loaded and selected; the named outputs of an earlier run in dir
# are removed first.
proc L::read_gds {dir top sub outputs} {
    foreach f $outputs { file delete -force [file join $dir $f] }
    file delete -force [file join $dir $sub]
    file mkdir [file join $dir $sub]
    cd [file join $dir $sub]
    magic::gds read [file join $dir $top.gds]
    magic::load $top
    magic::select top cell
}

# LVS netlist of the loaded cell (hierarchical; netgen flattens what it must).
proc L::lvs_netlist {name} {
    magic::extract style ngspice()
    magic::extract all
    magic::ext2spice lvs
    magic::ext2spice -o $name.lvs.spice
}

# R+C extraction of cell name, flattened into ${name}_flat: coupling
# capacitance and the resistance of every signal net, written to
# $name.pex.spice. The rails' resistance is left out: they are a mesh (ring,
# straps, rows) whose drop is symmetric and tiny at these currents, and with
# it the ring of one cell alone is some 500 resistors that make the Monte
# Carlo decks crawl. Leaves ${name}_flat loaded.
proc L::pex {name} {
    magic::flatten ${name}_flat
    magic::load ${name}_flat
    magic::select top cell
    magic::extract do resistance
    magic::extract do capacitance
    magic::extract do coupling
    magic::extract all
    magic::extresist tolerance 10
    magic::extresist ignore VPWR
    magic::extresist ignore VGND
    magic::extresist all
    magic::ext2spice lvs
    magic::ext2spice cthresh 0
    magic::ext2spice extresist on
    magic::ext2spice -o $name.pex.spice
}
