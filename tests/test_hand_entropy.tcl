# The hand analysis' entropy arithmetic (hand/entropy.tcl) against independent cases.
source [file join [file dirname [info script]] testlib.tcl]
source [file join $tl_root hand entropy.tcl]

test erf_known_values {
    # erf(0.5) = 0.5204998778, erf(1) = 0.8427007929, erf(-2) = -0.9953222650
    foreach {x want} {0.5 0.5204998778 1 0.8427007929 -2 -0.9953222650} {
        if {abs([ent::erf $x] - $want) > 2e-7} { return "erf($x) = [ent::erf $x], want $want" }
    }
}
test lemma1_by_quadrature {
    # the offset-free quadrature must reproduce arctan(MNR)/pi
    foreach mnr {0.3 1 7 20} {
        set q [ent::eps_offset $mnr 0]
        set c [ent::eps_closed $mnr]
        if {abs($q - $c) > 2e-4} { return "MNR $mnr: quadrature $q, closed form $c" }
    }
}
test no_mismatch_gives_one_bit {
    foreach n {1 2 10} {
        if {abs([ent::H_xor [ent::eps_closed 0] $n] - 1.0) > 1e-12} { return "N=$n not 1 bit" }
    }
}
test single_cell_entropy {
    # N = 1: H = h(1/2 + arctan(MNR)/pi); MNR = 1: p = 3/4, h = 0.811278
    set h [ent::H_xor [ent::eps_closed 1] 1]
    if {abs($h - 0.8112781245) > 1e-9} { return "H = $h" }
}
test paper_mnr7_forty_latches {
    # "Impact of Process Mismatch and Device Aging on SR-Latch Based True Random Number Generators", sect. 3: "with 40 SR-latches, the entropy is greater than 0.997 bit" at MNR 7
    set h [ent::H_xor [ent::eps_closed 7] 40]
    if {$h <= 0.997} { return "H(40) at MNR 7 is $h" }
    # and it is not yet there at 20
    set h20 [ent::H_xor [ent::eps_closed 7] 20]
    if {$h20 >= 0.997} { return "H(20) at MNR 7 is already $h20" }
}
test offset_costs_cells {
    # a systematic skew of 1 Sigma raises N by about exp(1/2) at large MNR
    set n0 [ent::N_real [ent::eps_offset 30 0] 0.99]
    set n1 [ent::N_real [ent::eps_offset 30 1] 0.99]
    set r [expr {$n1 / $n0}]
    if {abs($r - exp(0.5)) > 0.05} { return "N ratio $r, want about [expr {exp(0.5)}]" }
}
done
