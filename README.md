# rastab

A transistor-level study of metastability entropy cells on SKY130: a NOR SR latch, a NAND SR
latch (A/B inputs mirrored between the two gates) and a StrongARM latch with tied inputs,
compared on balance skew and its Monte Carlo spread, noise skew, mismatch-to-noise ratio (MNR),
entropy of an XOR of N cells, energy per bit and area. One spec file drives everything.

## On a fresh machine

```sh
make          # set up, then everything in the CI form: hand analysis, characterization, entropy
              # model, cell layouts, bank benches, the bank laid out whole, LEF views, datasheet,
              # and the spec check last (its verdict is make's exit status)
make test     # set up, the CI form of the benches and layouts, then every test;
              # ends with "N passed, N failed"
```

Both install what is missing: Debian packages for missing tools (ngspice, tcl, python3), and a
Python venv in `build/venv` with numpy, scipy and matplotlib. The process kit must be at
`$PDK_ROOT` (default `/opt/pdk`, with `sky130A`); Magic, netgen, KLayout and Icarus Verilog
must be on PATH. CI (`.ci/run`) runs `make test`; every stage prints its time.

`make test` (what `.ci/run` runs) on a clean clone of fbc8457 with CI=true and an empty HOME,
pinned to 2 cores by `taskset -c 2,3` (2026-12-17): 4296 s in all (72 min: set-up 24 s, layouts
49 s, characterization 881 s, bank laid out and its benches 932 s, tests 2386 s, of which the
entropy tests with the transistor-level XOR check ran 1939 s and the characterization tests 1423 s
beside the other files, the cells' planted layout faults 447 s and the bank's 280 s), 235 passed,
0 failed. `make test` on the last landed commit (ffb9103), run at the same time on the other two
cores (`taskset -c 0,1`; its bank flow made to read the standard cells from a copy, so that the kit
stayed unwritten), took 3976 s (66 min). Both are over the 60 minutes that DEVELOPERS.md sets, on a
machine that runs the unchanged characterization 1.3 times slower (881 s) than the one of the
earlier measurement (`make test` on a clean clone of 6ff3f62 pinned by `taskset -c 0,1`:
characterization 678 s, 2354 s in all). The CI short forms: the NOR latch at tt/27, ss/125 and
ss/-40 C and the rival cells at tt/27 C, 40 Monte Carlo samples each, and the extracted NOR cell at
tt/27 C. The planted-fault and gate report is written to `build/tests/fault_report.md`; the unmet
list ends the output.

The sign-off steps one at a time: `make layout` draws the three cells, signs each off on its
GDS read back into a fresh Magic (every earlier result removed first) and re-simulates the
extracted cells that passed; `make drc`, `make lvs`, `make pex` run it and print one gate's
verdict per cell, `<cell> <gate> PASS|FAIL <reason>` (a tool that exits non-zero, a report
without its closing line or a missing input is a FAIL); `make unmet` rewrites `docs/unmet.md`
from the last `make test`. Rules of work: `DEVELOPERS.md`.

## Status

The NOR SR latch bank does **not** meet the specification yet; the unmet list (`docs/unmet.md`,
printed at the end of every CI run) holds each figure not met and each deliverable not built.
Three attempts on the rows not met and the analysis behind them are in `docs/attempts.md`:

- The current row allows 200 uA x 1.8 V / 100 MHz = 3.6 pJ per output bit for the whole bank,
  and a bank of cells with mismatch-to-noise ratio MNR needs 7.5 to 7.9 x MNR cells for 0.99 bit in
  99 % of banks (`build/venv/bin/python model/entropy.py nreq MNR`, a zero-mean Gaussian mismatch:
  MNR 4 -> 30, 8 -> 62, 15 -> 118). The NOR latch's MNR is 14.5 to 17.6 at the three CI corners
  (40 samples; `make datasheet`, docs/datasheet.md) and 11.5 to 15.6 over the nine corners of the
  full run (500 samples; `make mc-full`, docs/characterization.md, committed in b6a3525). That is
  more cells (bank_size: 90 to 144 by the spec's criterion in the full run, docs/entropy.md,
  committed in 97622c1) and more current (bank_current: 284 to 328 uA at N = 64 at the CI corners,
  docs/datasheet.md) than the specification allows. At N = 64 the mean entropy over banks misses
  0.99 bit at all three CI corners (0.975 at tt/27, 0.987 at ss/125, 0.843 at ss/-40;
  docs/datasheet.md) and at five of the nine corners of the full run, lowest at ff/-40 (0.969;
  docs/entropy.md).
- The sizing study (`docs/sensitivity.md`, `tclsh bench/sensitivity_study.tcl`, its command at its
  head: linear response at tt/27 C and each cell's worst corner of the full run) finds the latches'
  MNR hardly moving with their sizes (NOR 12.4 to 9.8 at tt/27 C) and the StrongARM's at 4.2 to 6.8
  over seven sizings with long input or latch gates (19.6 at the old short-gate one), held against the full run's Monte Carlo at four
  corners.
- The StrongARM is now drawn at those long gates (input pair 0.42/0.5 um, latch NMOS 0.42/1.0 um):
  MNR 4.7 to 5.4 over the nine corners of its full form's Monte Carlo and probit (4.9 at tt/27 C,
  5.4 at ff/-40 C, its worst corner; 27.3 at the earlier sizing), so 36 to 41 cells by the spec's
  criterion; 72.9 to 91.0 fJ per evaluation with its clock pin (77.5 at tt/27 C); 39.78 um^2 with
  its dummies and guard ring (docs/attempts.md, attempt 5, names each command). The datasheet's
  figures pick it over the NOR latch; the bank is still the NOR's.

How the noise is modelled (bench/noise.tcl): one Gaussian current source per device, its density
from `.noise` of that device at its bias along the release of the mismatch-free cell (every 10 ps),
never tuned. A linear-response analysis (bench/sensitivity.tcl: each device's threshold and
impulse sensitivity) predicts Sigma and sigma_n device by device, and a test holds the Monte Carlo
and probit figures to it.

The result of the study is `docs/datasheet.md` (the three topologies side by side, the choice
of the bank's, every spec row against its measurement, schematic against extracted, the bank's
layout). `make mc-full` adds the 500-sample, nine-corner characterization
(`docs/characterization.md`, `docs/entropy.md`); `tclsh bench/sensitivity_study.tcl` the sizing
study (`docs/sensitivity.md`).

## Where things are

| path | what |
|---|---|
| `spec/rastab.tcl` | the spec: supply, corners, clock, bank N, kit and models, cell sizes, the specification table (limits, rows as stated, reasons for added rows), the manifest of deliverables |
| `spec/spec.tcl` | the one loader; a bad spec stops with `spec error: <file>: <key>: <what>` |
| `cells/<cell>/` | one folder per cell (`nor_latch`, `nand_latch`, `strongarm`): the hand-written netlist (sky130_fd_pr nfet_01v8/pfet_01v8 only) and its Magic Tcl layout script |
| `hand/` | hand analysis in Tcl (device figures from ngspice operating points) -> `docs/hand_analysis.md` |
| `bench/` | ngspice benches: deck writing and parallel runs (`ngspice.tcl`), balance-skew search, noise, linear response (`sensitivity.tcl`), Monte Carlo, nominal run, bank bench, sizing study, datasheet |
| `model/` | the entropy model helper (Python: closed form, recomputes, bank yield, fit, plots) |
| `layout/` | the layout flow (`layout.tcl`): Magic drawing helpers (`lib.tcl`), `build_cell.tcl` (draws a cell with its `cells/<cell>/layout.tcl`, Magic DRC of the drawing, GDS, LEF), `readback.tcl` (the GDS read back into a fresh Magic: DRC, the LVS netlist, net geometry), `pex.tcl` (R+C extraction of the GDS), KLayout DRC, netgen LVS with the port order; `skew.tcl` (the extracted cells' balance skew); each gate's verdict (`signoff.tcl`) |
| `bank/` | the bank: netlist generator (`bank.tcl`), floorplan and router (`bank_plan.tcl`), Magic drawing (`bank_draw.tcl`, `bank_layout.tcl`), build and sign-off on its GDS (`bank_build.tcl`) |
| `checks/` | spec check, unmet list, consistency of the benches' conditions with the spec, LVS (netgen and port order), layout structure checks, and the planted faults' application (`faults.tcl`: always on copies in `build/faults`) |
| `views/` | hand-over views: LEF of each cell and of the bank, behavioural Verilog of the bank |
| `tests/` | `run.tcl` runs `test_*.tcl`; `misses.tcl` lists the failing tests that cannot be fixed now (printed in the unmet list); `cases/` holds inputs the project writes itself (bad specs, eased specs, planted result files and decks, the runner's fixtures, and in `cases/faults/` the planted faults: Tcl patches, each applied to a copy of the source tree whose own flow or bench then runs) |
| `docs/` | the unmet list, attempts on rows not met, hand analysis, datasheet, characterization, entropy, sizing study (`sensitivity.md`), plots and layout pictures |
| `build/` | everything generated (git-ignored) |

## Conventions

- Pins: drive pins first, then `Q QN VPWR VGND`. Latches: `S R Q QN VPWR VGND`; StrongARM:
  `CLK INA INB Q QN VPWR VGND` (INA and INB tied to VPWR in the bank).
- Balance knob: latches `dt = t_release(S) - t_release(R)`; StrongARM `dv = v(INA) - v(INB)`,
  time equivalent `dv * t_edge / VDD`. A positive knob makes `Q = 1` in every cell.
- Models: `libs.tech/combined/sky130.lib.spice`; `tt`, `ss`, `ff` (and `*_mm` for local mismatch).
  The library's `sf`/`fs` labels are swapped relative to its header; rastab does not use them.
- Reference: *Impact of Process Mismatch and Device Aging on SR-Latch Based True Random Number
  Generators* (../shared/refs): Lemma 1, Eq. 1-5, sect. 2.1 and 5.2.
