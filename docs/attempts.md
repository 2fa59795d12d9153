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
worst of the two run), and a sizing that meets the MNR and energy targets. Attempt 5 takes up the
area, the nine corners and the study.

## Attempt 5: the StrongARM within 40 um^2, its nine corners and its sizing study

The dummies beside the latch devices are now as wide as the device beside them at the shortest gate
(spec cells.sa.sizes.ld = 0.15 um), so that every regenerating gate still has a gate on either side;
the PMOS run is drawn in toward the axis as far as the latch column allows, and the rows lie at
difftap.3's 0.27 um from the guard ring and from the n-tap strip (the latches keep their frame).

- Area (`make layout`, KLayout box of the GDS): 39.78 um^2, under the 40 um^2 row (48.35 um^2 in
  attempt 4). DRC zero in Magic (drawing and GDS) and KLayout, LVS with pins and sizes.
- Extracted, mismatch-free balance skew (`make layout`): 201 fs at tt/27 C (1.090 ps in attempt 4):
  the PMOS dummies' gate pads now lie at one level on both sides.
- The full form at all nine corners, 500 Monte Carlo samples and 840 noisy evaluations each
  (`tclsh bench/characterize.tcl -one "sa C T" -form full`, one process per corner, in a run folder
  holding this commit's tree; the entropy model on its results, `tclsh bench/entropy.tcl -form full`
  in the same folder):

| corner | Sigma (ps) | sigma_n (fs) | MNR (95 %) | N required (99 % of banks: resampled / Gaussian) |
|---|---|---|---|---|
| tt/27 | 4.120 | 847 | 4.9 (4.1..5.8) | 31 / 37 |
| tt/-40 | 3.479 | 682 | 5.1 (4.3..6.1) | 35 / 39 |
| tt/125 | 5.422 | 1043 | 5.2 (4.4..6.2) | 33 / 39 |
| ss/27 | 3.568 | 759 | 4.7 (3.9..5.6) | 31 / 36 |
| ss/-40 | 3.098 | 629 | 4.9 (4.1..5.9) | 34 / 37 |
| ss/125 | 4.572 | 955 | 4.8 (4.0..5.7) | 30 / 36 |
| ff/27 | 4.769 | 918 | 5.2 (4.4..6.2) | 34 / 39 |
| ff/-40 | 3.911 | 725 | 5.4 (4.5..6.4) | 34 / 41 |
| ff/125 | 6.370 | 1257 | 5.1 (4.3..6.0) | 34 / 39 |

  The worst corner is ff/-40 C (MNR 5.4); by the spec's criterion the StrongARM needs at most 41
  cells (ff/-40), under the 64 of the bank_size row, where the NOR latch needs 90 to 144. The
  Shapiro-Wilk p of the balance skews is 0.66 to 0.85. At tt/27 C the same run's linear response
  gives Sigma 4.490 ps, sigma_n 938 fs, MNR 4.79, within the Monte Carlo's interval.
- Energy per evaluation with the clock pin's driver and resolution after release (`tclsh
  bench/nominal.tcl -corner C -temp T`, knob +-10 ps equivalent, the first cycle's energy and the
  latest of four resolutions):

| corner | supply + clock pin (fJ) | resolution (ps) |
|---|---|---|
| tt/27 | 59.3 + 18.2 = 77.5 | 778 |
| tt/-40 | 55.8 + 17.7 = 73.5 | 763 |
| tt/125 | 67.1 + 18.9 = 86.0 | 815 |
| ss/27 | 58.3 + 17.6 = 75.9 | 940 |
| ss/-40 | 55.9 + 17.0 = 72.9 | 922 |
| ss/125 | 64.0 + 18.2 = 82.2 | 963 |
| ff/27 | 61.3 + 18.6 = 79.9 | 647 |
| ff/-40 | 56.4 + 18.1 = 74.5 | 620 |
| ff/125 | 71.7 + 19.3 = 91.0 | 696 |

  The slowest, 963 ps at ss/125 (922 ps at ss/-40), leaves about 4 ns of the 5 ns evaluation half
  period for the XOR tree and the flop's setup.
- The design targets of the StrongARM issue are still missed: MNR 4.9 at tt/27 C (target 4) and 5.4
  at the worst corner (target 4.5); 77.5 fJ at tt/27 C (target 70).
- Extracted (R+C) cell at tt/27 C, CI form (`RASTAB_SPEC=build/layout/spec_extracted.tcl tclsh
  bench/characterize.tcl -one 'sa tt 27' -form ci -view extracted`, 40 samples, in a build folder
  of its own after `make layout`): Sigma 4.423 ps, mean +1.048 ps, sigma_n 406 fs, MNR 10.9 (6.1 to
  20.3), against the schematic's CI-form 4.207 ps, 554 fs and 7.6. The wiring capacitance on xa, xb,
  pa and pb lowers the noise more than the offset: the extracted cell's MNR is higher, so its N
  grows. It is not yet in `make` (the CI form extracts the bank's cell only), and 40 samples leave
  it loose; a full-form run of the extracted StrongARM is the next measurement. Energy extracted:
  87.1 + 29.0 fJ (`make datasheet`).
- The sizing study (docs/sensitivity.md; its command is at its head), linear response at tt/27 and
  ff/-40 C, the worst corner of the full run; the spec's sizing also at tt/-40 and ss/-40, and there
  held against the full run's Monte Carlo and probit (MNR 4.79 against 4.87 at tt/27, 5.11 against
  5.39 at ff/-40, each inside the Monte Carlo's interval). Eight StrongARM sizings: the spec's
  (MNR 4.79 / 5.11, 77.5 fJ, 39.78 um^2), the issue's with one 0.42 um tail (4.71 / 5.15, 73.9 fJ;
  its drawing splits the tail into two 0.21 um halves, under the models' smallest width, so its
  49.66 um^2 is no usable cell), the old sizing (19.6 / 23.3), latch NMOS 1.5 um long (6.19 / 5.96:
  it resolves later and its latch PMOS weigh more), input pair 1.0 um (4.50 / 4.85 at 91.0 fJ and
  44.19 um^2), input pair 0.15 um (6.37 / 6.77 at 68.5 fJ and 36.69 um^2), latch PMOS 0.3 um long
  (4.21 at tt/27 C, 80.9 fJ, 39.78 um^2; its ff/-40 run was stopped unfinished and is not in the
  study) and latch NMOS 0.84 um wide (5.19 / 5.18 at 93.0 fJ, 48.98 um^2). By N x energy at the
  worst corner the spec's sizing (3.02 pJ) is beaten only by the issue's tail of 0.42 um (2.88 pJ),
  which cannot be drawn as two mirrored halves at a width the models cover; the latch PMOS at 0.3 um
  (2.51 pJ from tt/27 C alone) is the one step the study points to: the latch PMOS carry the largest
  offset share (44.8 mV at the inputs, against 34.7 of the latch NMOS and 25.0 of the input pair).
  That is the spec's sizing kept for this commit, and the latch PMOS at 0.3 um is the next attempt,
  with its worst corner and its full form.

## Where this leaves the rows

bank_current, entropy and bank_size stay in the unmet list with their best figures from each run.
