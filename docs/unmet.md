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
| later.aging | aging: per-device threshold shifts, power-up Markov model (-60..60 mV, 1 mV steps) | not built | not started |
| later.sram6t | 6T power-up cell with its write-and-read pattern test (at most 16x16) | not built | not started |
| later.tero | TERO pair | not built | not started |
| later.sg13g2 | SG13G2 port | not built | not started |

## Tests listed as misses

Tests that fail and cannot be fixed now (tests/misses.tcl): they stay in, and the run counts them here.

| test | what it shows | why |
|---|---|---|
| design_meets_spec | the NOR bank of 64 misses rows of the specification: bank_current (schematic at the three CI corners, extracted at tt/27 C), entropy (schematic at the three CI corners) and bank_size (the N the criterion needs is above the model's largest N at ss/-40 C); the unmet list gives each figure | the NOR latch's MNR needs about 90 to 144 cells for 0.99 bit in 99 % of banks (docs/entropy.md), more than the 64 and the 200 uA rows allow; the lower-MNR StrongARM cell (issue 20) and the lean bank (issue 23) are the attempts in hand; docs/attempts.md records the earlier ones |
