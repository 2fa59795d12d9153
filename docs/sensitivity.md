# Sizing study by linear response

The figures below were made by `tclsh bench/sensitivity_study.tcl` before the tree's first commit (bb7bfe6,
which brought this file in) and have not been remade since: the study's runs (build/study/) are not on this
machine, and the study was not run again for this correction. That run judged every variant at two corners,
tt/27 and ff/-40 C. Its generator now runs tt/27 and the three -40 C corners and names each variant's worst
corner; a new run will replace this file. One sentence below is corrected by hand (it is marked), and the
section "The worst corner: corrected from the full run" is added by hand.

Each cell's balance-skew spread Sigma and noise skew sigma_n
are predicted device by device (bench/sensitivity.tcl): every device's threshold sensitivity times its threshold
spread from the kit's local mismatch, and every device's impulse sensitivity against its noise density along the
release (the same densities that size the transient sources). The characterization holds its Monte Carlo and probit
figures to this prediction (a test). N: the cells a zero-mean Gaussian mismatch of the MNR at ff/-40 C needs for
0.99 bit in 99 % of banks (model/entropy.py nreq) [corrected by hand: the generated sentence said "the worst
corner's MNR"; ff/-40 C was only the higher of the run's two corners for every variant, not the cells' worst
corner, see below]. Energy: supply energy per evaluation of the lone cell in the
nominal clocked run at tt/27 C (both outputs loaded with an xor2_1 input).

| variant | cell | sizes (um) | MNR tt/27 | MNR ff/-40 | N (99 % of banks) | energy per evaluation (fJ) | N x energy (pJ) |
|---|---|---|---|---|---|---|---|
| nor_spec | nor | the spec's | 12.6 | 12.83 | 100 | 50.5 | 5.05 |
| nor_long | nor | l 0.25 | 9.82 | 11.31 | 88 | 59.8 | 5.26 |
| nand_spec | nand | the spec's | 20.21 | 24.63 | > 160 | 49.6 | - |
| sa_spec | sa | the spec's | 21.4 | 24.65 | > 160 | 72.3 | - |
| sa_small | sa | wt 0.84 win 0.5 lin 0.5 wn 0.5 ln 0.5 wp 0.42 lp 0.3 wpre 0.42 bwn 0.42 bwp 0.42 | 6.92 | 7.82 | 60 | 59.2 | 3.55 |
| sa_mid | sa | wt 0.84 win 0.5 lin 0.5 wn 0.7 ln 0.7 wp 0.42 lp 0.3 wpre 0.42 bwn 0.42 bwp 0.42 | 4.49 | 5.07 | 38 | 69.3 | 2.63 |
| sa_long | sa | wt 1.0 win 0.5 lin 0.5 wn 0.5 ln 1.0 wp 0.42 lp 0.3 wpre 0.42 bwn 0.42 bwp 0.42 | 3.84 | 4.28 | 32 | 71.9 | 2.3 |
| sa_big_input | sa | wt 0.84 win 1.0 lin 1.0 wn 1.0 ln 0.5 wp 0.42 lp 0.15 wpre 0.42 bwn 0.42 bwp 0.42 | 3.79 | 4.32 | 32 | 97.4 | 3.12 |

## The worst corner: corrected from the full run

Added by hand from the tables of `make mc-full` (500 Monte Carlo samples, nine corners): docs/characterization.md
(MNR; committed in b6a3525) and docs/entropy.md (N required; committed in 97622c1). The full run finds each cell's highest MNR at a -40 C corner, and for two of
the three cells not at ff/-40:

| cell | highest MNR of the full run (corner) | MNR at ff/-40 in the full run | N required (yield99) at ss/-40, ff/-40, tt/-40 (docs/entropy.md) |
|---|---|---|---|
| NOR SR latch | 15.6 (ss/-40) | 13.8 | 131, 144, 116 |
| NAND SR latch | 27.8 (ff/-40) | 27.8 | >160, >160, >160 |
| StrongARM latch harvester | 27.9 (tt/-40; 27.8 at ss/-40) | 25.9 | >160, >160, >160 |

What this changes in the study:

- The NOR variants' N (100 for nor_spec, 88 for nor_long) comes from their ff/-40 MNR, below the NOR's worst
  corner by MNR. A zero-mean Gaussian mismatch needs more cells as the MNR grows (`build/venv/bin/python
  model/entropy.py nreq`, run on this tree: MNR 13.8 -> 108, 15.6 -> 122, 99 % of banks), so at ss/-40 each NOR
  variant needs more cells than the table gives. The study did not run ss/-40, so how many more is not measured.
  Its conclusion for the NOR (N above the 64 of the bank_size row at every size studied, N x energy above 3.6 pJ)
  only grows firmer. By the N required with the measured skews (docs/entropy.md) the spec's NOR needs the most
  cells at ff/-40 (144, against 131 at ss/-40): the MNR ranks the corners differently from that N, because the
  recompute uses the measured skews, not a zero-mean Gaussian.
- The StrongARM variants' N (60, 38, 32, 32) likewise comes from ff/-40, where the spec-sized StrongARM's full-run
  MNR is 25.9 against 27.9 at tt/-40. Their N at their worst corner is not measured; the sa_long bank of 32 cells
  below is sized from ff/-40 and may be short of cells at tt/-40.
- The NAND latch's worst corner in the full run is ff/-40, the corner the study used.

## Where each cell's mismatch and noise come from (tt/27 C)

Per device: its threshold spread, its share of Sigma and of sigma_n (time units; the StrongARM in mV at its inputs).

**NOR SR latch** (Sigma 1.978 ps, sigma_n 157.1 fs, MNR 12.60)

| device | sigma_Vth (mV) | share of Sigma (ps) | share of sigma_n (ps) |
|---|---|---|---|
| XPA1 | 12.6 | 0.611 | 0.0723 |
| XPA2 | 12.6 | 0.875 | 0.0568 |
| XNA1 | 31.9 | 0.023 | 0.0520 |
| XNA2 | 31.9 | 0.894 | 0.0342 |
| XPB1 | 12.6 | 0.611 | 0.0723 |
| XPB2 | 12.6 | 0.875 | 0.0568 |
| XNB1 | 31.9 | 0.023 | 0.0520 |
| XNB2 | 31.9 | 0.894 | 0.0342 |
| XPQ | 16.2 | 0.012 | 0.0000 |
| XNQ | 55.3 | 0.134 | 0.0000 |
| XPQN | 16.2 | 0.012 | 0.0000 |
| XNQN | 55.3 | 0.134 | 0.0000 |

**NAND SR latch** (Sigma 1.990 ps, sigma_n 98.5 fs, MNR 20.21)

| device | sigma_Vth (mV) | share of Sigma (ps) | share of sigma_n (ps) |
|---|---|---|---|
| XNA1 | 19.4 | 0.617 | 0.0424 |
| XNA2 | 19.4 | 1.262 | 0.0482 |
| XPA1 | 16.3 | 0.012 | 0.0252 |
| XPA2 | 16.3 | 0.075 | 0.0093 |
| XNB1 | 19.4 | 0.617 | 0.0424 |
| XNB2 | 19.4 | 1.262 | 0.0482 |
| XPB1 | 16.3 | 0.012 | 0.0252 |
| XPB2 | 16.3 | 0.075 | 0.0093 |
| XPQ | 16.2 | 0.029 | 0.0000 |
| XNQ | 55.3 | 0.013 | 0.0000 |
| XPQN | 16.2 | 0.029 | 0.0000 |
| XNQN | 55.3 | 0.013 | 0.0000 |

**StrongARM latch harvester** (Sigma 4.199 ps, sigma_n 196.2 fs, MNR 21.40)

| device | sigma_Vth (mV) | share of Sigma (mV) | share of sigma_n (mV) |
|---|---|---|---|
| XT | 12.2 | 0.000 | 0.0000 |
| XIA | 24.1 | 27.815 | 1.3407 |
| XNA | 24.0 | 30.258 | 0.9279 |
| XPA | 16.4 | 0.782 | 0.1373 |
| XRXA | 16.9 | 0.111 | 0.9657 |
| XRPA | 16.9 | 0.025 | 0.2815 |
| XIB | 24.1 | 27.815 | 1.3407 |
| XNB | 24.0 | 30.258 | 0.9278 |
| XPB | 16.4 | 0.782 | 0.1374 |
| XRXB | 16.9 | 0.111 | 0.9657 |
| XRPB | 16.9 | 0.025 | 0.2815 |
| XPQ | 16.1 | 0.604 | 0.0000 |
| XNQ | 24.5 | 0.131 | 0.0000 |
| XPQN | 16.1 | 0.604 | 0.0000 |
| XNQN | 24.5 | 0.131 | 0.0000 |

## The bank of the best variant

The least N x energy at its worst corner: **sa_long**, N = 32. Its bank of 32 cells (schematic, tt/27 C, mismatch seed 1):

| figure | value |
|---|---|
| average supply current | 206.3 uA (limit 200 uA) |
| the cells | 129.7 uA (73.0 fJ per cell and evaluation) |
| clock gate and tree | 34.5 uA |
| XOR tree and flops | 42.1 uA |
| worst resolution after release | 1530 ps |

What the limit allows: 200 uA at 100 MHz and 1.8 V is 3.60 pJ per output bit, 112.5 fJ per cell and evaluation
at N = 32, clock, XOR tree and flops included. This variant spends 116.0 fJ (73.0 in the cell, 43.1 in its share of
the rest) in the schematic.
The layout adds its wiring to that: the spec's NOR SR latch bank of 64, laid out and extracted, draws 1.77 times its schematic current
(the same ratio, 575.5 uA against 325.5 uA at tt/27 C, as `make datasheet` gives on this tree in docs/datasheet.md).

