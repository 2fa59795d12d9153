# hand/entropy.tcl -- the entropy model of "Impact of Process Mismatch and Device
# Aging on SR-Latch Based True Random Number Generators" (sect. 3, Eq. 1-5 and
# Lemma 1) in Tcl, for the hand analysis and the spec derivation.
# The full model, with the recompute from measured distributions, is model/entropy.py.

namespace eval ent {
    variable pi [expr {acos(-1)}]
}

# Binary Shannon entropy in bits.
proc ent::h {p} {
    if {$p <= 0 || $p >= 1} { return 0.0 }
    expr {-$p * log($p) / log(2) - (1 - $p) * log(1 - $p) / log(2)}
}

# erf by Abramowitz & Stegun 7.1.26 (absolute error under 1.5e-7).
proc ent::erf {x} {
    set s [expr {$x < 0 ? -1.0 : 1.0}]
    set x [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.3275911 * $x)}]
    set y [expr {1.0 - (((((1.061405429 * $t - 1.453152027) * $t) + 1.421413741) * $t - 0.284496736) * $t + 0.254829592) * $t * exp(-$x * $x)}]
    expr {$s * $y}
}
proc ent::Phi {x} { expr {0.5 * (1.0 + [erf [expr {$x / sqrt(2.0)}]])} }

# Lemma 1: mean |eps| of one cell for zero-mean Gaussian mismatch.
proc ent::eps_closed {mnr} {
    variable pi
    expr {atan($mnr) / $pi}
}

# Mean |eps| with a systematic skew mu = m * Sigma: E|Phi(MNR (m + X)) - 1/2|,
# X standard normal, by the trapezoid rule over |X| <= 10.
proc ent::eps_offset {mnr m {n 4000}} {
    set a -10.0; set b 10.0
    set dx [expr {($b - $a) / $n}]
    set sum 0.0
    for {set i 0} {$i <= $n} {incr i} {
        set x [expr {$a + $i * $dx}]
        set w [expr {($i == 0 || $i == $n) ? 0.5 : 1.0}]
        set pdf [expr {exp(-0.5 * $x * $x) / sqrt(2 * acos(-1))}]
        set sum [expr {$sum + $w * $pdf * abs([Phi [expr {$mnr * ($m + $x)}]] - 0.5)}]
    }
    expr {$sum * $dx}
}

# Piling-up lemma (Eq. 1, 5): entropy of the XOR of n cells of mean bias e.
proc ent::H_xor {e n} {
    h [expr {0.5 + pow(2.0, $n - 1) * pow($e, $n)}]
}

# The bias d = |P0 - 1/2| at which the entropy equals target.
proc ent::d_for {target} {
    set lo 0.0; set hi 0.5
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        if {[h [expr {0.5 + $mid}]] >= $target} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

# N (real) at which the XOR of cells of mean bias e reaches target:
# 2^(N-1) e^N = d  ->  N = ln(2 d) / ln(2 e).
proc ent::N_real {e target} {
    if {$e <= 0} { return 1.0 }
    if {$e >= 0.5} { return Inf }
    expr {log(2.0 * [d_for $target]) / log(2.0 * $e)}
}

# Smallest integer N reaching target.
proc ent::N_min {e target} {
    set n [expr {int(ceil([N_real $e $target] - 1e-9))}]
    expr {max($n, 1)}
}

# Largest systematic skew m (in Sigma) for which the bank of n_target cells
# still reaches target (N_real(m) = n_target). Bisection on m.
proc ent::m_for_N {mnr n_target target} {
    set lo 0.0; set hi 5.0
    for {set i 0} {$i < 40} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        if {[N_real [eps_offset $mnr $mid 2000] $target] <= $n_target} { set lo $mid } else { set hi $mid }
    }
    return $lo
}
