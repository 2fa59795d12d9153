# hand/analysis.tcl -- hand analysis of the three entropy cells.
#
#   tclsh hand/analysis.tcl ?-out docs/hand_analysis.md?
#
# Device figures (gm, gds, Cgg, drain junction C, Vth, pair mismatch) come from
# small ngspice operating-point runs (hand/devices.tcl); everything else is the
# arithmetic below, first order, with every assumption written beside it.
# It writes docs/hand_analysis.md, which ends with the spec table: each row
# confirmed or added, with the reason and the row as the specification states it.

source [file join [file dirname [info script]] devices.tcl]
source [file join [file dirname [info script]] entropy.tcl]

namespace eval ha {
    variable kT [expr {1.380649e-23 * 300.15}]
    # Wiring capacitance per regenerating node: a few um of li1/met1 in a
    # compact cell (about 0.1 fF/um); the layout replaces this estimate.
    variable cwire 0.5e-15
    # Channel thermal-noise factor gamma, taken as 1 for 0.15 um devices
    # (above the long-channel 2/3).
    variable gamma 1.0
    # Design margin on N: the Monte Carlo estimate of Sigma from 40 samples has
    # a relative standard error of 1/sqrt(2*40) = 11 %, and N grows about in
    # proportion to MNR; three standard errors give 1.34, rounded up to 1.4.
    variable margin 1.4
    variable target 0.99
}

proc ha::dev {T type w l} {
    set k [list $type $w $l]
    if {![dict exists $T $k]} { error "no device figures for $k" }
    dict get $T $k
}
proc ha::d {T type w l q} { dict get [dev $T $type $w $l] $q }
# A figure of one device instance at the cell's metastable point (hand::meta_op).
proc ha::op {M inst q} { dict get $M $inst $q }

# --- SR latches -------------------------------------------------------------
# After release the two gates are cross-coupled inverters; tau comes from the
# cell's metastable operating point (ha::tau_latch below).
#   NOR (rest 1, released to 0): the pull-up stacks conduct: input PMOS (inner,
#        gate S/R) in series with the feedback PMOS (outer, gate the other
#        node); feedback NMOS and input NMOS in parallel to VGND.
#   NAND (rest 0, released to 1): the same with the types exchanged.
# The balance skew: the release is a race of the two nodes, each pulled by its
# conducting stack as the stack's input device turns on along the release edge
# (VDD in t_edge). A threshold offset dVt of that input device moves its node's
# start by dVt t_edge / VDD (weight 1); the feedback device in the same stack is
# in series with it at a larger overdrive and changes the stack current, and so
# the node's timing, by about two thirds as much (weight 2/3); the feedback
# device of the other type conducts only once the other node has passed its
# threshold, half-way through the race (weight 1/2); the input device of the
# other type is being turned off by the same edge and leaves the node before
# the race (weight 0). Both halves carry each role, so the pair sigma (of the
# Vgs difference of two devices) is the figure per role:
#   Sigma = (t_edge / VDD) sqrt(sum over roles (w sigma_pair)^2).
# The noise: kT/C of both nodes (gamma times), referred to time the same way.
proc ha::latch {S T M cell} {
    variable kT; variable cwire; variable gamma
    set vdd [spec::value $S supply vdd]
    set edge [spec::value $S clock edge]
    foreach k {wn wp l bwn bwp} { set $k [spec::value $S cells $cell sizes $k] }
    set cload [ng::hd_pin_cap xor2_1 A]
    if {[dict get $S cells $cell rest] == 1} {
        set stack p; set stw $wp; set other n; set ow $wn
    } else {
        set stack n; set stw $wn; set other p; set ow $wp
    }
    # regenerating node at VDD/2 figures (for the switching energy): drains of
    # the three devices on the node, the other half's feedback gates, the
    # buffer's gates, wiring
    set c_node [expr {2 * [d $T $other $ow $l cdj] + [d $T $stack $stw $l cdj] \
        + [d $T n $wn $l cgg] + [d $T p $wp $l cgg] \
        + [d $T n $bwn $l cgg] + [d $T p $bwp $l cgg] + $cwire}]
    set X [tau_latch $S $cell $M]
    set tau [dict get $X tau]
    set sr [expr {$vdd / $edge}]
    # mismatch: the race's weights per role
    set s_stack [d $T $stack $stw $l sig_pair]
    set s_other [d $T $other $ow $l sig_pair]
    set sig_t_in [expr {$s_stack * $edge / $vdd}]
    set vos [expr {sqrt((2.0 / 3.0 * $s_stack) ** 2 + (0.5 * $s_other) ** 2)}]
    set sig_t_latch [expr {$vos * $edge / $vdd}]
    set Sigma [expr {sqrt($sig_t_latch ** 2 + $sig_t_in ** 2)}]
    set vn [expr {sqrt(2.0 * $gamma * $kT / [dict get $X c_meta])}]
    set sigma_n [expr {$vn / $sr}]
    # energy per evaluation: one regenerating node charged and reset, one
    # buffer output (with its xor2 load) discharged and recharged, the S and R
    # input gates driven by the clock, and the crowbar current of the
    # metastable point for the resolution time of a typical cell (offset of
    # one Sigma).
    set i_m [dict get $X i_m]
    set c_out [expr {[d $T n $bwn $l cdj] + [d $T p $bwp $l cdj] + $cload}]
    set c_in [expr {2 * ([d $T n $wn $l cgg] + [d $T p $wp $l cgg])}]
    set t_res [expr {$tau * log($vdd / ($sr * $Sigma))}]
    set e_sw [expr {($c_node + $c_out + $c_in) * $vdd * $vdd}]
    set e_sc [expr {2 * $vdd * $i_m * $t_res}]
    dict create c_node $c_node c_meta [dict get $X c_meta] gm [dict get $X gm_meta] v_meta [dict get $X v_meta] \
        tau $tau sr $sr vos $vos s_in $s_stack \
        sig_t_latch $sig_t_latch sig_t_in $sig_t_in Sigma $Sigma vn $vn sigma_n $sigma_n \
        mnr [expr {$Sigma / $sigma_n}] t_res $t_res e_sw $e_sw e_sc $e_sc e [expr {$e_sw + $e_sc}] \
        native [format "%.1f mV at the release edge" [expr {sqrt($vos ** 2 + $s_stack ** 2) * 1e3}]]
}

# --- regeneration time constant at the metastable operating point ------------
# tau = C / (gm - go) of one regenerating node in the differential mode, with
# the device figures of the cell's metastable operating point (hand::meta_op):
#   C: the drain junctions on the node, the gates it drives (their Cgg holds
#      their overlap once), and the overlaps the differential swing adds: the
#      cross-coupled gate-drain overlaps seen twice (the far side moves the
#      other way: 2 (Cc_a + Cc_b) on the node, Cc_b of it already in a Cgg),
#      the overlaps of gates on the node whose drains swing the other way (the
#      other half's stack device, the output buffer) once more, and the drain
#      overlaps of devices whose gates are quiet (inputs, precharge) once.
#   gm: the feedback device on the rail plus the stack's feedback device,
#      degenerated by the device between it and the node (its source node has
#      capacitance Cm, so the degeneration grows with the rate s = 1/tau:
#      gm_f g_i / (g_i + gm_f + gds_f + s Cm), solved for tau by iteration).
#   go: the output conductances on the node.
proc ha::tau_solve {c g0 gm_f gds_f g_i cm go} {
    set tau [expr {$c / ($g0 + $gm_f - $go)}]
    for {set k 0} {$k < 50} {incr k} {
        set gf [expr {$gm_f * $g_i / ($g_i + $gm_f + $gds_f + $cm / $tau)}]
        set tau [expr {$c / ($g0 + $gf - $go)}]
    }
    list $tau $gf
}
proc ha::tau_latch {S cell M} {
    set nor [expr {[dict get $S cells $cell rest] == 1}]
    # roles in half a (netlist instance names, cells/*/<cell>.spice)
    if {$nor} {
        lassign {xna2 xpa1 xpa2 xna1 xnb2 xpb1 xpqn xnqn} fb stf stin oin fbb stfb bufp bufn
    } else {
        lassign {xpa2 xna1 xna2 xpa1 xpb2 xnb1 xpq xnq} fb stf stin oin fbb stfb bufp bufn
    }
    set c [expr {[op $M $fb capbd] + [op $M $stin capbd] + [op $M $oin capbd] \
        + [op $M $fbb cgg] + [op $M $stfb cgg] + [op $M $bufp cgg] + [op $M $bufn cgg] \
        + [op $M $oin cgdo] + [op $M $stin cgdo] \
        + 2 * [op $M $fb cgdo] + [op $M $fbb cgdo] \
        + [op $M $stfb cgdo] + [op $M $bufp cgdo] + [op $M $bufn cgdo]}]
    set cm [expr {[op $M $stf capbd] + [op $M $stin capbs] + [op $M $stin cgdo]}]
    set g_i [expr {[op $M $stin gm] + [op $M $stin gds]}]
    set go [expr {[op $M $fb gds] + [op $M $oin gds] + [op $M $stin gds] * [op $M $stf gds] / ($g_i + [op $M $stf gds])}]
    lassign [tau_solve $c [op $M $fb gm] [op $M $stf gm] [op $M $stf gds] $g_i $cm $go] tau gf
    # i_m: the crowbar current of the metastable point, through the rail's feedback device
    dict create c_meta $c gm_meta [expr {[op $M $fb gm] + $gf}] go_meta $go tau $tau \
        v_meta [dict get $M v_xa] i_m [op $M $fb id]
}
proc ha::tau_sa {S M} {
    # node xa: latch NMOS xna (source pa), latch PMOS xpa, precharge xrxa,
    # the dummy xdna beside the latch NMOS; gates on xa: xnb, xpb, the buffer
    # xpq/xnq
    set c [expr {[op $M xna capbd] + [op $M xpa capbd] + [op $M xrxa capbd] + [op $M xdna capbd] \
        + [op $M xnb cgg] + [op $M xpb cgg] + [op $M xpq cgg] + [op $M xnq cgg] \
        + [op $M xrxa cgdo] + [op $M xdna cgdo] \
        + 2 * [op $M xna cgdo] + [op $M xnb cgdo] + 2 * [op $M xpa cgdo] + [op $M xpb cgdo] \
        + [op $M xpq cgdo] + [op $M xnq cgdo]}]
    # the latch NMOS is degenerated by the input device under it (source pa)
    set cm [expr {[op $M xna capbs] + [op $M xia capbd] + [op $M xrpa capbd]}]
    set g_i [expr {[op $M xia gds] + [op $M xrpa gds]}]
    set go [expr {[op $M xpa gds] + [op $M xrxa gds] + [op $M xna gds] * $g_i / ($g_i + [op $M xna gm])}]
    lassign [tau_solve $c [op $M xpa gm] [op $M xna gm] [op $M xna gds] $g_i $cm $go] tau gf
    dict create c_meta $c gm_meta [expr {[op $M xpa gm] + $gf}] go_meta $go tau $tau v_meta [dict get $M v_xa]
}

# --- StrongARM --------------------------------------------------------------
# Integration: the tail current discharges pa/pb by Vthn (until the latch
# NMOS conduct), then xa/xb (with pa/pb) by |Vthp| (until the latch PMOS
# conduct); the input pair integrates the input difference over that time.
proc ha::sa {S T B M} {
    variable kT; variable cwire; variable gamma
    set vdd [spec::value $S supply vdd]
    set edge [spec::value $S clock edge]
    foreach k {wt win wn wp wpre bwn bwp lt lin ln lp lpre lb} { set $k [spec::value $S cells sa sizes $k] }
    set cload [ng::hd_pin_cap xor2_1 A]
    set c_x [expr {[d $T n $wn $ln cdj] + [d $T p $wp $lp cdj] + [d $T p $wpre $lpre cdj] \
        + [d $T n $wn $ln cgg] + [d $T p $wp $lp cgg] + [d $T n $bwn $lb cgg] + [d $T p $bwp $lb cgg] + $cwire}]
    set c_p [expr {[d $T n $win $lin cdj] + [d $T n $wn $ln cdj] + [d $T p $wpre $lpre cdj] + $cwire / 2}]
    set i_half [expr {[dict get $B itail] / 2.0}]
    set gm_in [dict get $B gm_in]
    set vtn [d $T n $wn $ln vth]
    set vtp [d $T p $wp $lp vth]
    set t_int [expr {($c_p * $vtn + ($c_x + $c_p) * $vtp) / $i_half}]
    # regeneration at the metastable operating point (ha::tau_sa)
    set X [tau_sa $S $M]
    set gm_latch [dict get $X gm_meta]
    set tau [dict get $X tau]
    # offset: the latch NMOS turn on while the input pair still carries the
    # tail current, in series with them: a threshold offset of either device
    # of that series pair changes the half's current alike (weight 1 each);
    # the latch PMOS conduct only after the nodes have fallen by |Vthp|, when
    # the decision is made (weight 0)
    set s_in [d $T n $win $lin sig_pair]
    set s_latch [d $T n $wn $ln sig_pair]
    set vos [expr {sqrt($s_in ** 2 + $s_latch ** 2)}]
    # input-referred noise of the integration: the pair's differential noise
    # current (2 x 4kT gamma gm, one-sided) integrated over t_int against the
    # signal charge gm dv t_int: sigma^2 = 4 kT gamma / (gm t_int)
    set vn [expr {sqrt(4 * $kT * $gamma / ($gm_in * $t_int))}]
    set tfac [expr {$edge / $vdd}]
    set c_out [expr {[d $T n $bwn $lb cdj] + [d $T p $bwp $lb cdj] + $cload}]
    set c_clk [expr {[d $T n $wt $lt cgg] + 4 * [d $T p $wpre $lpre cgg]}]
    # energy: xa or xb fully and the other by |Vthp|, pa and pb fully,
    # precharged back; one buffer output up and down; the clock gates
    set e_sw [expr {($c_x + 2 * $c_p + $c_out + $c_clk) * $vdd * $vdd + $c_x * $vtp * $vdd}]
    dict create c_node $c_x c_meta [dict get $X c_meta] v_meta [dict get $X v_meta] c_p $c_p gm $gm_latch tau $tau t_int $t_int \
        vos $vos Sigma [expr {$vos * $tfac}] vn $vn sigma_n [expr {$vn * $tfac}] \
        mnr [expr {$vos / $vn}] e_sw $e_sw e_sc 0.0 e $e_sw \
        native [format "%.1f mV input-referred offset, %.2f mV input-referred noise" [expr {$vos * 1e3}] [expr {$vn * 1e3}]]
}

# Every cell's hand figures: {T B res} (device table, StrongARM bias, per cell).
proc ha::figures {S} {
    set T [hand::device_table $S]
    set B [hand::sa_bias $S]
    set res [dict create]
    dict for {c cs} [dict get $S cells] {
        set M [hand::meta_op $S $c]
        dict set res $c [expr {[dict get $cs kind] eq "latch" ? [latch $S $T $M $c] : [sa $S $T $B $M]}]
    }
    list $T $B $res
}

proc ha::fmt {x unit {scale 1} {p 3}} { format "%.${p}g %s" [expr {$x * $scale}] $unit }

proc ha::report {S T B res out} {
    variable margin; variable target; variable cwire; variable gamma
    set vdd [spec::value $S supply vdd]
    set f [spec::value $S clock freq]
    set lim [dict get $S limits]
    set L {}
    lappend L "# rastab hand analysis" "" \
        "Generated by \`tclsh hand/analysis.tcl\` (\`make hand\`) from spec/rastab.tcl and small ngspice" \
        "operating-point runs of single devices (tt, 27 C, libs.tech/[dict get $S models lib]). The arithmetic is" \
        "first order; the characterization (bench/characterize.tcl) measures every figure below. References:" \
        "*Impact of Process Mismatch and Device Aging on SR-Latch Based True Random Number Generators*:" \
        "Lemma 1 (mean bias arctan(MNR)/pi), Eq. 1-5 (piling-up lemma" \
        "and entropy), sect. 2.1 (mirrored A/B wiring), sect. 5.2 (balance skew by sweeping the S-R skew)." ""
    lappend L "## Device figures" "" \
        "At |Vgs| = |Vds| = VDD/2 (the metastable point); Ioff at Vgs = 0, |Vds| = VDD; sigma(dVgs) of a" \
        "pair at 10 uA/um from 200 pairs with local mismatch (tt_mm, seed 1)." "" \
        "| device | W/L (um) | gm (uS) | gds (uS) | Id (uA) | Vth (V) | Cgg (fF) | Cdb,j (fF) | Ioff (pA) | sigma dVgs pair (mV) |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    dict for {k v} $T {
        lassign $k type w l
        lappend L [format "| %sfet_01v8 | %s/%s | %.1f | %.2f | %.1f | %.3f | %.2f | %.2f | %.1f | %.1f |" $type $w $l \
            [expr {[dict get $v gm]*1e6}] [expr {[dict get $v gds]*1e6}] [expr {[dict get $v id]*1e6}] \
            [dict get $v vth] [expr {[dict get $v cgg]*1e15}] [expr {[dict get $v cdj]*1e15}] \
            [expr {[dict get $v ioff]*1e12}] [expr {[dict get $v sig_pair]*1e3}]]
    }
    lappend L "" "The pair sigma does not follow 1/sqrt(WL) exactly: the kit's mismatch model adds" \
        "narrow-width and short-length factors (models_fet.spice, \`delvto\` of each size bin), so the" \
        "0.42 um devices are much worse than area alone says. This is why no regenerating device is at" \
        "minimum width." ""

    lappend L "## Per-topology analysis" "" \
        "Assumptions: wiring ${cwire} F per regenerating node (in the switching energy; the schematic" \
        "benches have none); gamma = $gamma. tau = C/(gm - go) at the cell's metastable operating point" \
        "(one ngspice op of the cell, inputs at the level they are released to, both nodes at one voltage;" \
        "device gm, gds, Cgg, junction and overlap capacitances read there): C holds the junctions and gates on" \
        "the node and the overlaps that the differential swing adds (cross-coupled gate-drain overlaps twice," \
        "those of gates whose drains swing the other way once more), gm the rail's feedback device plus the" \
        "stack's, the latter degenerated by the device between it and the node. Latches: the release is a race" \
        "of the two nodes along the release edge (VDD in [spec::value $S clock edge] s), so a threshold offset" \
        "moves a node's start by dVth t_edge / VDD, weighted by role (the stack's input device 1, its" \
        "feedback device 2/3, the other type's feedback device 1/2, the other type's input device 0); node" \
        "noise kT/C is referred to time the same way. StrongARM: the input pair and the latch NMOS in series" \
        "(weight 1 each, the latch PMOS 0), converted to time by t_edge / VDD." "" \
        "| figure | [join [dict keys $res] { | }] |" "|---|[string repeat ---| [dict size $res]]"
    foreach {key label unit scale} {
        v_meta "metastable node voltage" V 1  c_meta "regenerating node C (differential)" fF 1e15
        gm "regeneration gm" uS 1e6  tau "tau = C/(gm - go)" ps 1e12
        Sigma "balance-skew spread Sigma" ps 1e12  sigma_n "noise skew sigma_n" fs 1e15
        mnr "MNR = Sigma / sigma_n" "" 1  e "energy per evaluation" fJ 1e15
    } {
        set row "| $label ($unit) |"
        foreach {c r} $res { append row [format " %.3g |" [expr {[dict get $r $key] * $scale}]] }
        lappend L $row
    }
    set row "| native form |"
    foreach {c r} $res { append row " [dict get $r native] |" }
    lappend L $row
    set row "| N for $target bit (closed form) |"
    foreach {c r} $res { append row " [dict get $r nmin] |" }
    lappend L $row
    set row "| bank of N: current at [expr {$f/1e6}] MHz (cells only) (uA) |"
    foreach {c r} $res { append row [format " %.0f |" [expr {[dict get $r nmin] * [dict get $r e] * $f / $vdd * 1e6}]] }
    lappend L $row ""

    lappend L "Latch detail:" ""
    foreach c {nor nand} {
        set r [dict get $res $c]
        lappend L [format "- %s: the feedback devices' weighted offset %.1f mV, %.2f ps; the stack's input device %.2f ps; release edge %.2f V/ns; typical resolution %.0f ps; switching %.1f fJ + crowbar %.1f fJ." \
            $c [expr {[dict get $r vos]*1e3}] [expr {[dict get $r sig_t_latch]*1e12}] [expr {[dict get $r sig_t_in]*1e12}] \
            [expr {[dict get $r sr]*1e-9}] [expr {[dict get $r t_res]*1e12}] [expr {[dict get $r e_sw]*1e15}] [expr {[dict get $r e_sc]*1e15}]]
    }
    set r [dict get $res sa]
    lappend L "" "StrongARM detail: tail node at [format %.2f [dict get $B vtail]] V and tail current [format %.0f [expr {[dict get $B itail]*1e6}]] uA at the start of" \
        "evaluation (3-device operating point, inputs tied at VDD); integration time [format %.0f [expr {[dict get $r t_int]*1e12}]] ps." \
        "The input-referred noise is the pair's" \
        "channel noise integrated over the integration time, sigma^2 = 4 kT gamma / (gm t_int)." ""
    lappend L "### Why the StrongARM's time equivalent is fair" "" \
        "A latch's balance variable is a time skew between the S and R release edges. The StrongARM's" \
        "native balance variable is the input difference dv = v(INA) - v(INB) (its input-referred offset)." \
        "rastab converts it to time with t = dv * t_edge / VDD: the time by which two release edges of the" \
        "bench's edge rate (VDD in t_edge) are apart when they are dv apart in voltage, which is how an" \
        "SR latch's input devices turn a voltage (threshold) offset into a time offset. The entropy model" \
        "uses only the ratio MNR = Sigma/sigma_n, and the same factor scales Sigma and sigma_n, so the" \
        "conversion cannot favour the StrongARM; it only puts its figures on the latches' axis. Its native" \
        "figures (mV) are reported beside them." ""

    lappend L "## Why these sizes" "" \
        "- MNR is, to first order, independent of device size: the mismatch Sigma falls as 1/sqrt(WL)" \
        "  (Pelgrom) and the thermal noise as 1/sqrt(C), with C growing with WL. Larger devices therefore buy" \
        "  little entropy and cost area (40 um^2 per cell) and energy (200 uA for the bank). The sizes are" \
        "  the smallest that keep the regenerating devices off the kit's narrow-width mismatch penalty" \
        "  (see the 0.42 um rows) and give a strong, fast regeneration." \
        "- Minimum length 0.15 um everywhere: the shortest tau, the least C per gm, the least energy." \
        "- NOR: pull-ups in series, so Wp = 2 Wn to keep the metastable point near mid-rail;" \
        "  NAND: pull-downs in series, so Wn > Wp for the same reason (the pfet's lower mobility" \
        "  already brings them close)." \
        "- StrongARM: every row at one width, [spec::value $S cells sa sizes win] um (input pair, latch, precharge; the tail" \
        "  [spec::value $S cells sa sizes wt] um as two halves), so that neighbouring devices share their diffusions in the" \
        "  layout; the precharge devices only reset nodes within half a period." \
        "- Output buffers [spec::value $S cells nor sizes bwn]/[spec::value $S cells nor sizes bwp] um on both sides, so Q and QN see identical loads and the xor2 input" \
        "  (4.4 fF) does not load a regenerating node." \
        "- The sizing study (docs/sensitivity.md, bench/sensitivity_study.tcl) measures the MNR, the N needed and the" \
        "  energy of variants of these sizes, after this analysis, by simulation." ""

    # ---- bank choice and derived limits
    set best ""; set best_i Inf
    foreach {c r} $res {
        set i [expr {[dict get $r nmin] * [dict get $r e]}]
        if {$i < $best_i} { set best_i $i; set best $c }
    }
    set rb [dict get $res $best]
    set nreal0 [ent::N_real [ent::eps_closed [dict get $rb mnr]] $target]
    set nbank [expr {int(ceil($margin * [dict get $rb nmin]))}]
    set m_ext [ent::m_for_N [dict get $rb mnr] $nbank $target]
    set m_mean [ent::m_for_N [dict get $rb mnr] [expr {sqrt($nbank * $nreal0)}] $target]
    set approx_ext [expr {sqrt(2 * log(double($nbank) / $nreal0))}]
    set approx_mean [expr {sqrt(log(double($nbank) / $nreal0))}]
    set check_m0 [ent::eps_offset [dict get $rb mnr] 0]
    lappend L "## Bank size N and the two added skew rows" "" \
        "The bank topology is the one with the least bank current at its own N: **$best** (N_min = [dict get $rb nmin]," \
        "[format %.0f [expr {$best_i*$f/$vdd*1e6}]] uA for the cells). The datasheet (docs/datasheet.md) chooses the bank topology on measured figures." \
        "N = ceil($margin x N_min) = **$nbank** (margin: the 40-sample Monte Carlo estimates Sigma within 11 %" \
        "(one standard error), N grows about in proportion to MNR, and 3 standard errors give 1.34, rounded up to $margin)." \
        "The spec file holds N = [spec::value $S bank N] ([expr {[spec::value $S bank N] == $nbank ? "agrees" : "DIFFERS from this analysis"}])." "" \
        "A systematic skew mu shifts every cell's balance point the same way. With mu = m Sigma the mean" \
        "bias of a cell is E|Phi(MNR (m + X)) - 1/2| (X standard normal; Lemma 1 is the case m = 0:" \
        "quadrature [format %.5f $check_m0] against arctan(MNR)/pi = [format %.5f [ent::eps_closed [dict get $rb mnr]]]), and the bank needs" \
        "N(m) = ln(2d)/ln(2 e(m)) cells, d being the bias at which the entropy is $target bit. For large MNR," \
        "N(m) = N(0) exp(m^2/2): the cells near balance thin out as the Gaussian density at -mu." "" \
        "- **skew_extracted**: the extracted cell may use the whole margin, N(m) = N = $nbank:" \
        "  m = [format %.3f $m_ext] (large-MNR form sqrt(2 ln(N/N(0))) = [format %.3f $approx_ext])." \
        "- **skew_mean**: the schematic may use half of the margin (in log), leaving the other half to the" \
        "  layout: N(m) = sqrt(N N(0)): m = [format %.3f $m_mean] (large-MNR form [format %.3f $approx_mean])." \
        "  The 40-sample mean has a standard error of Sigma/sqrt(40) = 0.16 Sigma, so a balanced cell" \
        "  fails this row with a probability under 0.1 %." ""

    # ---- spec table
    set derived [dict create skew_mean [format %.2f $m_mean] skew_extracted [format %.2f $m_ext]]
    # xor tree: every node toggles about once a cycle (a cell output leaves its
    # rest level and returns with probability 1/2 each); per toggle the cell's
    # internal energy (liberty) and half of C V^2 of the next xor2 input
    set e_tree [expr {[ng::hd_internal_energy xor2_1] + [ng::hd_pin_cap xor2_1 A] * $vdd * $vdd / 2}]
    set i_bank [expr {($nbank * [dict get $rb e] + ($nbank - 1) * $e_tree) * $f / $vdd}]
    set ioff_cells 0.0
    dict for {k v} $T { set ioff_cells [expr {$ioff_cells + [dict get $v ioff]}] }
    set decisions [dict create \
        bank_current [list confirmed [format "Estimate for the %s bank of %d: %.0f uA (cells %.0f uA, xor tree about %.0f uA at %.1f fJ per toggle, one toggle a node a cycle); %s" $best $nbank [expr {$i_bank*1e6}] [expr {$nbank*[dict get $rb e]*$f/$vdd*1e6}] [expr {($nbank-1)*$e_tree*$f/$vdd*1e6}] [expr {$e_tree*1e15}] [expr {$i_bank <= [dict get $lim bank_current limit] * 1e-6 ? "within the limit, with little margin: the bank benches measure it." : "ABOVE the limit: the limit stays and the design must come down to it."}]]] \
        bank_size [list confirmed "N = $nbank from the hand MNR with the 1.4x margin; the characterization's N replaces it."] \
        leakage [list confirmed [format "With the clock stopped, the cells' off-state current is a few off devices per cell (about %.0f pA for one of each size here, per cell), so %d cells stay near %.1f nA; hd cells leak a few pA each (liberty). An enable that parks the bank and gates its supply keeps it far below 50 nA." [expr {$ioff_cells*1e12}] $nbank [expr {$nbank*$ioff_cells*1e9}]]] \
        startup [list confirmed "Enable restarts the clock; the first evaluation resolves within half a period (tau of tens of ps), the XOR tree settles in under 1 ns, and the flop captures it at the next edge: two cycles, within four."] \
        cell_area [list confirmed "12 to 16 devices of 0.4 to 1.3 um width at about 1.5 um^2 each with contacts, plus routing, dummies and a shared tap ring: 25 to 40 um^2. Tight for the StrongARM; the layout measures it."] \
        entropy [list confirmed "The specification's target (and near AIS-31's 0.997 (*Impact of Process Mismatch and Device Aging on SR-Latch Based True Random Number Generators*, sect. 3)); met by choosing N from the measured Monte Carlo spread."] \
        skew_mean [list added [format "Derived above: m = %.3f Sigma at N = %d, MNR = %.1f." $m_mean $nbank [dict get $rb mnr]]] \
        skew_extracted [list added [format "Derived above: m = %.3f Sigma at N = %d, MNR = %.1f." $m_ext $nbank [dict get $rb mnr]]]]
    lappend L "## Spec table after the hand analysis" "" \
        "No limit of the specification is changed; rows derived from the entropy model are added." "" \
        "| row | quantity | limit in spec | as stated | decision | reason |" "|---|---|---|---|---|---|"
    set mismatch {}
    dict for {row r} $lim {
        lassign [dict get $decisions $row] dec why
        set spec_lim "[expr {[dict get $r cmp] eq "ge" ? ">=" : ([dict get $r cmp] eq "absle" ? "|x| <=" : "<=")}] [dict get $r limit] [dict get $r unit]"
        if {[dict exists $derived $row] && [dict get $derived $row] != [dict get $r limit]} {
            lappend mismatch "$row: spec [dict get $r limit], derived [dict get $derived $row]"
        }
        lappend L "| $row | [dict get $r quantity] | $spec_lim | [dict get $r text] | $dec | $why |"
    }
    lappend L ""
    if {[llength $mismatch]} {
        lappend L "**This run's derivation differs from the spec table:** [join $mismatch {; }]. An added row" \
            "is never held looser than its derivation: a derived figure under the table's limit means the" \
            "table must be tightened to it; one above it leaves the table as it is." ""
    }
    set fh [open $out w]
    puts $fh [join $L \n]
    close $fh
    return [list $best $nbank $derived $mismatch]
}

if {[info exists argv0] && [file tail $argv0] eq "analysis.tcl"} {
    set S [spec::load]
    set out [file join $spec::root docs hand_analysis.md]
    foreach {k v} $argv { if {$k eq "-out"} { set out $v } }
    puts "hand analysis: device operating points and pair mismatch (ngspice)"
    lassign [ha::figures $S] T B res
    foreach c [dict keys $res] {
        dict set res $c nmin [ent::N_min [ent::eps_closed [dict get $res $c mnr]] $ha::target]
        puts [format "  %-4s  Sigma %.3f ps  sigma_n %.1f fs  MNR %.1f  N %d  E %.1f fJ" $c \
            [expr {[dict get $res $c Sigma]*1e12}] [expr {[dict get $res $c sigma_n]*1e15}] \
            [dict get $res $c mnr] [dict get $res $c nmin] [expr {[dict get $res $c e]*1e15}]]
    }
    lassign [ha::report $S $T $B $res $out] best nbank derived mismatch
    puts "  bank: $best, N = $nbank; derived skew_mean [dict get $derived skew_mean] Sigma, skew_extracted [dict get $derived skew_extracted] Sigma"
    puts "  wrote $out"
    if {[llength $mismatch]} {
        # an added row is tightened to a lower derivation, never loosened
        puts "  note: this derivation differs from the spec table (an added row is tightened to a lower derivation, never loosened): [join $mismatch {; }]"
    }
}
