# The unmet list

Written by `make unmet` (checks/unmet.tcl, form ci) from a run of `make test`; a test compares
this file's entries and their status with each run's. The list is empty only when every row of the
specification is built and met and every deliverable of the manifest (spec/rastab.tcl) is built.

## Figures not met

| row | view | corner | limit | best so far | status | note |
|---|---|---|---|---|---|---|
| bank_current | sch | tt/27 | <= 200 uA | 325.5 uA | not met | N = 64 |
| entropy | sch | tt/27 | >= 0.99 bit | 0.9751 bit | not met | N = 64; resampled mean; 1st-percentile bank 0.5802, 73.8 % of banks >= limit |
| bank_current | sch | ss/125 | <= 200 uA | 328 uA | not met | N = 64 |
| entropy | sch | ss/125 | >= 0.99 bit | 0.987 bit | not met | N = 64; gaussian mean; 1st-percentile bank 0.7229, 85.6 % of banks >= limit |
| bank_current | sch | ss/-40 | <= 200 uA | 284.1 uA | not met | N = 64 |
| entropy | sch | ss/-40 | >= 0.99 bit | 0.8434 bit | not met | N = 64; resampled mean; 1st-percentile bank 0.0629, 47.1 % of banks >= limit |
| bank_current | ext | tt/27 | <= 200 uA | 575.5 uA | not met | N = 64, the bank laid out and extracted (R+C) |
| bank_size | sch | ss/-40 | <= 64 cells | > 160 cells | not met | required by bank.criterion yield99; spec N = 64 |

## Row views not measured

| row | view | status |
|---|---|---|

## Deliverables not built

| item | what | status | missing |
|---|---|---|---|
| fault.missize | planted: W and L just past netgen's 1 % in the layout only, W just inside | not built | test fault_w_inside_* failed (a listed miss); test gate_missize_steps_straddle_the_setup_tolerance failed (a listed miss) |
| later.aging | aging: per-device threshold shifts, power-up Markov model (-60..60 mV, 1 mV steps) | not built | not started |
| later.sram6t | 6T power-up cell with its write-and-read pattern test (at most 16x16) | not built | not started |
| later.tero | TERO pair | not built | not started |
| later.sg13g2 | SG13G2 port | not built | not started |

## Tests listed as misses

Tests that fail and cannot be fixed now (tests/misses.tcl): they stay in, and the run counts them here.

| test | what it shows | why |
|---|---|---|
| hand_matches_simulation_sa | at the StrongARM's long-gate sizing (input pair 0.42/0.5 um, latch NMOS 0.42/1.0 um) the hand analysis gives Sigma 1.79 ps against 4.21 ps from the Monte Carlo (ratio 2.36, band 1/1.45..1.45); tau and energy stay inside the band | the hand offset model (hand/analysis.tcl, ha::sa) weights the latch PMOS by 0, taking the decision before they conduct; with the inputs at VDD and 1 um latch NMOS gates the decision comes later and the latch PMOS carry a large share of the offset (linear response, bench/sensitivity.tcl), so the model needs that term derived anew, which the StrongARM issue (20) carries |
| fault_hand_check_catches_figures_doubled | with every hand figure of the StrongARM doubled, only tau and energy leave the band: the doubled hand Sigma (3.57 ps) lands inside it against the measured 4.21 ps | it follows from hand_matches_simulation_sa: the undoubled hand Sigma is 2.36 times low, so doubling it moves it toward the measurement; it is judged again once the hand model carries the latch PMOS term |
| fault_w_inside_sa | the planted control of a width just inside netgen's 1 % tolerance cannot be drawn on the StrongARM: the patch stops with 'no 5 nm grid step lies inside netgen's 1 % of W 0.42 um', and the test finds no verdict line | every StrongARM device is 0.42 um wide (the tail as two halves of 0.42): 1 % of 0.42 um is 4.2 nm, under the 5 nm grid, so no width inside the tolerance exists; the L control fault_l_inside_sa (1.005 for the 1.0 um latch NMOS) stands beside it |
| gate_missize_steps_straddle_the_setup_tolerance | the StrongARM's W-inside step is 0.42, not inside the tolerance (it is the drawn width itself) | as for fault_w_inside_sa: 1 % of 0.42 um is under the 5 nm grid, so the W steps of the StrongARM cannot straddle netgen's tolerance; the other cells' steps and every L step are still judged |
| design_meets_spec | the NOR bank of 64 misses rows of the specification: bank_current (schematic at the three CI corners, extracted at tt/27 C), entropy (schematic at the three CI corners) and bank_size (the N the criterion needs is above the model's largest N at ss/-40 C); the unmet list gives each figure | the NOR latch's MNR needs about 90 to 144 cells for 0.99 bit in 99 % of banks (docs/entropy.md), more than the 64 and the 200 uA rows allow; the lower-MNR StrongARM cell (issue 20) and the lean bank (issue 23) are the attempts in hand; docs/attempts.md records the earlier ones |
