# bank/bank_draw.tcl -- the bank's drawing in Magic, from the plan of
# bank/bank_plan.tcl (sourced by bank/bank_layout.tcl, inside Magic).
#
#   bdraw::draw plan     places the instances, paints the routing and the
#                        labels and pins (ports numbered in the netlist's order)
#                        into the edit cell

namespace eval bdraw {
    variable lmap {li1 li1 mcon mcon met1 metal1 via via met2 metal2 via2 via2 met3 metal3}
}

proc bdraw::draw {plan} {
    variable lmap
    foreach i [dict get $plan insts] {
        lassign $i inst master x y orient
        magic::box position 0 0
        magic::getcell $master child 0 0 parent [L::u $x] [L::u $y]
        magic::identify $inst
        if {$orient eq "FN"} { magic::sideways }
    }
    magic::select clear
    foreach s [dict get $plan shapes] {
        lassign $s layer x0 y0 x1 y1
        L::rect [dict get $lmap $layer] $x0 $y0 $x1 $y1
    }
    set idx 1
    foreach l [dict get $plan labels] {
        lassign $l net layer x0 y0 x1 y1 port
        if {$port} {
            L::pin $net [dict get $lmap $layer] $x0 $y0 $x1 $y1 $idx
            incr idx
        } else {
            L::netlabel $net [dict get $lmap $layer] $x0 $y0 $x1 $y1
        }
    }
}
