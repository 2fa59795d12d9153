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
