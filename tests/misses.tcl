# tests/misses.tcl -- tests that fail and cannot be fixed now, each listed as
# a miss with what its failure shows and why it cannot be fixed now:
#   name {shows "..." why "..."}
# tests/run.tcl counts a listed test that fails as a miss, not a failure, and
# the unmet list (checks/unmet.tcl, docs/unmet.md) prints it. A listed test
# that passes, is skipped or does not run fails the run: the list says only
# what is true. A failing test is listed here, never deleted or swapped for
# one that passes. Lines whose first non-blank character is '#' are comments.

design_meets_spec {
    shows "the NOR bank of 64 misses rows of the specification: bank_current (schematic at the three CI corners, extracted at tt/27 C), entropy (schematic at the three CI corners) and bank_size (the N the criterion needs is above the model's largest N at ss/-40 C); the unmet list gives each figure"
    why "the NOR latch's MNR needs about 90 to 144 cells for 0.99 bit in 99 % of banks (docs/entropy.md), more than the 64 and the 200 uA rows allow; the lower-MNR StrongARM cell (issue 20) and the lean bank (issue 23) are the attempts in hand; docs/attempts.md records the earlier ones"
}

fault_w_inside_sa {
    shows "the planted control of a width just inside netgen's 1 % tolerance cannot be drawn on the StrongARM: the patch stops with 'no 5 nm grid step lies inside netgen's 1 % of W 0.42 um', and the test finds no verdict line"
    why "every StrongARM device is 0.42 um wide (the tail as two halves of 0.42): 1 % of 0.42 um is 4.2 nm, under the 5 nm grid, so no width inside the tolerance exists; the L control fault_l_inside_sa (1.005 for the 1.0 um latch NMOS) stands beside it"
}
gate_missize_steps_straddle_the_setup_tolerance {
    shows "the StrongARM's W-inside step is 0.42, not inside the tolerance (it is the drawn width itself)"
    why "as for fault_w_inside_sa: 1 % of 0.42 um is under the 5 nm grid, so the W steps of the StrongARM cannot straddle netgen's tolerance; the other cells' steps and every L step are still judged"
}

hand_matches_simulation_sa {
    shows "at the StrongARM's long-gate sizing (input pair 0.42/0.5 um, latch NMOS 0.42/1.0 um) the hand analysis gives Sigma 1.79 ps against 4.21 ps from the Monte Carlo (ratio 2.36, band 1/1.45..1.45); tau and energy stay inside the band"
    why "the hand offset model (hand/analysis.tcl, ha::sa) weights the latch PMOS by 0, taking the decision before they conduct; with the inputs at VDD and 1 um latch NMOS gates the decision comes later and the latch PMOS carry a large share of the offset (linear response, bench/sensitivity.tcl), so the model needs that term derived anew, which the StrongARM issue (20) carries"
}
fault_hand_check_catches_figures_doubled {
    shows "with every hand figure of the StrongARM doubled, only tau and energy leave the band: the doubled hand Sigma (3.57 ps) lands inside it against the measured 4.21 ps"
    why "it follows from hand_matches_simulation_sa: the undoubled hand Sigma is 2.36 times low, so doubling it moves it toward the measurement; it is judged again once the hand model carries the latch PMOS term"
}
