# Attempts on the rows not met

The specification's limits stay as they are. A row that analysis and three recorded attempts show
out of reach stays in the unmet list (docs/unmet.md) with its best figure. This file records the
attempts on the rows the NOR bank misses: bank_current, entropy and bank_size. Each figure names
the command that made it; the sizing study's figures come from a run older than this tree (see
attempts 2 and 3).

## The analysis

The current row allows 200 uA x 1.8 V / 100 MHz = 3.6 pJ per output bit for the whole bank. A
bank of cells with mismatch-to-noise ratio MNR needs 7.5 to 7.9 x MNR cells for 0.99 bit in 99 % of
banks under a zero-mean Gaussian mismatch (`build/venv/bin/python model/entropy.py nreq MNR`: MNR
4 -> 30, 8 -> 62, 15 -> 118), so each cell, with its share of clock, XOR tree and flop, may spend
about 455 to 480 fJ / MNR per evaluation. The NOR latch at MNR 15 may spend about 31 fJ (3.6 pJ
over 118 cells). At the CI corners it spends 41.0 to 56.2 fJ in the cell alone and 36.0 to 42.0 fJ
of clock, XOR tree and flops per cell (the supply-current table of docs/datasheet.md, `make
datasheet`). The two rows pull against each other: fewer cells save current and lose entropy.

## Attempt 1: the noise model (bench/noise.tcl)

The first bench held one noise source at the balanced operating point's density over the whole
window and let its multi-cycle runs take 50 ps steps over 5 ps noise samples. Both overstated the
noise, and so understated the MNR. That bench is no longer in the tree and no report of its run
was kept, so its figures are not given here. With one Gaussian current source per device, its
density from `.noise` of that device at its bias along the release (every 10 ps), the NOR latch at
tt/27 C has sigma_n 159 fs and MNR 14.8 (40 samples, docs/datasheet.md, `make datasheet`; the full
run, docs/characterization.md from `make mc-full`, gives 166 fs and 13.4 with 500 samples). The
honest figure is worse, and N grows with it. No tuning of the noise is allowed, so this attempt
moved the figure the wrong way and closed no row.

## Attempt 2: sizing the latches (docs/sensitivity.md)

A linear-response study (each device's threshold sensitivity and impulse sensitivity;
`tclsh bench/sensitivity_study.tcl`, in a run made before this tree's first commit, bb7bfe6, and
not remade since) over the NOR latch's sizes, with the NAND latch at its spec sizes only. That run
judged every variant at tt/27 and ff/-40 C. The NOR's MNR moves only from 12.6 (the spec's sizes)
to 9.8 (l = 0.25 um) at tt/27 C, and from 12.8 to 11.3 at ff/-40 C: longer gates lower the offset
and the noise together. The NAND's is 20.2 at tt/27 and 24.6 at ff/-40. At the best NOR sizing
(l = 0.25 um), N for 0.99 bit in 99 % of banks is 88, from its ff/-40 MNR, over the 64 of the
bank_size row, and N x energy is 5.3 pJ against 3.6 pJ.

Corrected: ff/-40 C is not the NOR's worst corner. The full run (docs/characterization.md,
`make mc-full`) gives the NOR's highest MNR at ss/-40, 15.6, against 13.8 at ff/-40. The study's N
of 88 is therefore taken below the worst corner by MNR: a zero-mean Gaussian mismatch of MNR 13.8
needs 108 cells and one of 15.6 needs 122 (`build/venv/bin/python model/entropy.py nreq`). The study
did not run ss/-40, so the N of the longer NOR at its worst corner is not measured. The reasoning
holds with the correct corner, and more firmly: at the worst corner N is larger still, so no NOR
sizing studied comes near 64 cells. By the N required from the measured skews (docs/entropy.md,
the same run) the spec's NOR needs the most cells at ff/-40 (144; 131 at ss/-40).

## Attempt 3: the StrongARM harvester with long devices (docs/sensitivity.md)

The clocked comparator separates offset (input and latch pair area) from noise (integration
capacitance). In the same sizing-study run, long input and latch gates bring its predicted MNR
from 21.4 to 3.8 at tt/27 C (24.7 to 4.3 at ff/-40), and N to 32, from the ff/-40 MNR. That bank of
32 draws 206 uA in the schematic (73 fJ per cell and evaluation, 43 fJ of clock, XOR tree and flops
per cell; the study's bank bench, docs/sensitivity.md), before the wiring: the NOR bank of 64 draws
1.77 times its schematic current once laid out and extracted (575.5 uA against 325.5 uA at
tt/27 C, docs/datasheet.md, `make datasheet`). Its 1 um latch gates need a new floorplan (the
present StrongARM layout is 47.24 um^2 against the 40 um^2 row, docs/datasheet.md, from the GDS of
`make layout`).

Corrected: ff/-40 C is not the StrongARM's worst corner either. The full run puts the spec-sized
StrongARM's highest MNR at tt/-40, 27.9 (27.8 at ss/-40), against 25.9 at ff/-40
(docs/characterization.md). The N of 32 is taken below the worst corner; the long-gate variant was
not run at tt/-40, so its N there is not measured, and a bank of 32 may fall short of 0.99 bit
there. This is still the direction that can close the rows: a StrongARM sized for low MNR at lower
energy per evaluation, in two rows of devices. A new run of the study, which now judges the three
-40 C corners, gives its N at its worst corner.

## Attempt 4: the StrongARM at the long-gate sizing (cells/strongarm, spec cells.sa)

The StrongARM is now sized as the sizing study points: tail 0.84/0.15 um (two halves of 0.42),
input pair 0.42/0.5, latch NMOS 0.42/1.0, latch PMOS, precharge and buffers 0.42/0.15, the inputs
at VDD as in the bank, judged 2 ns after release (spec cells.sa.judge). Its layout draws each role
at its own gate length, with a dummy of the latch NMOS's size beside each latch NMOS and one of
the latch PMOS's size beside each latch PMOS.

- Monte Carlo and probit (`make characterize`, CI form, 40 samples, tt/27 C): Sigma 4.207 ps,
  sigma_n 554 fs, MNR 7.6 (4.5 to 13.4), against 27.3 at the earlier all-0.84/0.15 sizing. The
  datasheet (`make datasheet`) now finds the StrongARM's N for 99 % of banks at 50 (resampled) and
  59 (Gaussian) at tt/27 C, the only corner CI characterizes it at, and picks it over the NOR
  latch; the bank is still the NOR's (issue 23 builds the winner's bank).
- The full form at two corners (`tclsh bench/characterize.tcl -one "sa tt 27" -form full` and
  `-one "sa ff -40"`, 500 samples, 840 noisy evaluations, run on a copy of the tree of commit
  d0b2222 whose cells, benches and spec are that commit's): tt/27 C Sigma 4.120 ps, sigma_n
  847 fs, MNR 4.9 (4.1 to 5.8), against the linear response's 4.683 ps, 938 fs and 5.0 in the same
  run; ff/-40 C Sigma 3.911 ps, sigma_n 725 fs, MNR 5.4 (4.5 to 6.4). The CI form's 7.6 is the
  40-sample figure, whose interval (4.5 to 13.4) holds the full form's.
- Linear response at tt/-40 C (`tclsh bench/sensitivity.tcl -cell sa -corner tt -temp -40`, same
  copy): MNR 5.04 (Sigma 3.864 ps, sigma_n 767 fs). The design target of the StrongARM issue (MNR
  at most 4 at tt/27, at most 4.5 at the worst corner) is not met: 4.9 and 5.4.
- Energy per evaluation with the clock pin's driver (`tclsh bench/nominal.tcl -corner C -temp T`,
  knob +-10 ps equivalent): 77.5 fJ at tt/27 C (59.3 from the supply, 18.2 into the clock pin),
  72.9 to 91.0 fJ over the nine corners, against the 70 fJ target; extracted 116 fJ at tt/27 C
  (87.3 + 29.0, the nominal run of the R+C netlist in `make characterize`).
- Resolution after release (same runs): 620 to 963 ps over the nine corners, 922 ps at ss/-40 C,
  inside the 5 ns evaluation half period; 1193 ps extracted at tt/27 C.
- Area (`make layout`, KLayout box of the GDS): 48.35 um^2 with the dummies, over the 40 um^2 row
  (37.07 um^2 drawn without them). The 1.0 um latch NMOS and its 1.0 um dummy set the NMOS row's
  length, 1.29 um more per side. An arrangement with the buffers moved into the upper row's ends
  would come to about 41.9 um^2, and one dummy shared by xa and xb on the axis to about 40.0 um^2;
  neither is drawn.
- Extracted, mismatch-free balance skew (`make layout`): 1.090 ps at tt/27 C, 0.26 Sigma.

Not done in this attempt: the sizing study's new variants (bench/sensitivity_study.tcl lists
them), the full form at the seven other corners (so the worst corner is not known: ff/-40 C is the
worst of the two run), and a sizing that meets the MNR and energy targets.

## Where this leaves the rows

bank_current, entropy and bank_size stay in the unmet list with their best figures from each run.
