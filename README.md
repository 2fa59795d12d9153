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
must be on PATH. CI (`.ci/run`) runs `make test`; every stage prints its time. Measured on a
clean clone of 5c8c178 with CI=true, pinned to 2 cores by taskset (2026-12-17): 3362 s in all
(56 min: characterization 1160 s, bank layout and benches 362 s, tests 1739 s, of which the
transistor-level XOR cross-check ran 1661 s beside the other test files), 128 tests passed,
1 failed (`design_meets_spec`); the planted-fault report is written to `build/tests/fault_report.md` (23 faults, 23 caught).

Status: the design does **not** meet its spec, and this run finds no sizing of these three cells
that would. The one failing test is `design_meets_spec` (8 rows FAIL in `docs/datasheet.md`):

- The NOR bank of 64 draws 325 uA (schematic) and 576 uA (laid out and extracted) against 200 uA;
  measured at two bank sizes, the current allows at most 37 to 44 cells at the CI corners.
- With the noise modelled per device along the release (below), the NOR latch's MNR is 14.5 to 17.6
  at the CI corners, so 0.99 bit in 99 % of banks needs 114 to more than 200 cells; at N = 64 the
  mean entropy is 0.975 / 0.987 / 0.843 bit at tt/27, ss/125, ss/-40 C.

Why no N fits: the current limit is 200 uA x 1.8 V / 100 MHz = 3.6 pJ per output bit for the whole
bank, and a bank of cells with mismatch-to-noise ratio MNR needs N of about 7.6 x MNR for 0.99 bit
in 99 % of banks (`model/entropy.py nreq`: MNR 4 -> 30, 8 -> 62, 15 -> 118). So each cell, with its
share of clock, XOR tree and flop, may spend about 470 fJ / MNR per evaluation: 27 fJ for the NOR
latch at MNR 17.6, against 41 to 56 fJ in the cell alone and about 40 fJ of clock and XOR tree per cell.
The sizing study (`docs/sensitivity.md`, by linear response at tt/27 and ff/-40 C) finds the
latches' MNR hardly moving with their sizes (NOR 9.8 to 12.8) and the StrongARM's falling from 21 to
3.8 with long input and latch gates, where its offset sits. Its best variant needs N = 32, and that
bank of 32 draws 206 uA in the schematic (73 fJ per cell and evaluation, 43 fJ of clock, XOR tree and
flops per cell, against 112 fJ allowed at that N), before the wiring that raised the NOR bank's current
1.77 times once laid out. Its 1 um latch gates would also need a new floorplan: the present StrongARM
layout draws one gate length and already covers 43.9 um^2 against the 40 um^2 cell-area row.
Meeting the table needs the brief's owner to revisit its figures, or a different entropy cell.

How the noise is modelled (bench/noise.tcl): one Gaussian current source per device, its density
from `.noise` of that device at its bias along the release of the mismatch-free cell (every 10 ps),
never tuned. The earlier bench held one source at the balanced point's density over the whole
window (the NOR latch decides during its S/R edge, while its devices are still turning on) and let
its multi-cycle runs take 50 ps steps over 5 ps noise samples; both overstated the noise (NOR at
tt/27 C: sigma_n 280 fs then, 159 fs now; MNR 8.4 then, 14.8 now). A linear-response analysis
(bench/sensitivity.tcl: each device's threshold and impulse sensitivity) predicts Sigma and sigma_n
device by device, and a test holds the Monte Carlo and probit figures to it.

The result of the study is `docs/datasheet.md` (the three topologies side by side, the choice
of the bank's, every spec row against its measurement, schematic against extracted, the bank's
layout). `make mc-full` adds the 500-sample, nine-corner characterization
(`docs/characterization.md`, `docs/entropy.md`); `tclsh bench/sensitivity_study.tcl` the sizing
study (`docs/sensitivity.md`).

## Where things are

| path | what |
|---|---|
| `spec/rastab.tcl` | the spec: supply, corners, clock, bank N, cell sizes, the spec table (limits, the brief's figures, reasons) |
| `spec/spec.tcl` | the one loader; a bad spec stops with `spec error: <file>: <key>: <what>` |
| `cells/*/` | the three hand-written cells (SPICE, sky130_fd_pr nfet_01v8/pfet_01v8 only) |
| `hand/` | hand analysis in Tcl (device figures from ngspice operating points) -> `docs/hand_analysis.md` |
| `bench/` | ngspice benches: deck writing and parallel runs (`ngspice.tcl`), balance-skew search, noise, linear response (`sensitivity.tcl`), Monte Carlo, nominal run, bank bench, sizing study, datasheet |
| `model/` | the entropy model helper (Python: closed form, recomputes, bank yield, fit, plots) |
| `layout/` | Magic Tcl drawing of each cell (`build_cell.tcl`, with `cells/*_layout.tcl`), KLayout DRC, LVS, extraction |
| `bank/` | the bank: netlist generator (`bank.tcl`), floorplan and router (`bank_plan.tcl`), Magic drawing (`bank_layout.tcl`), build and checks (`bank_build.tcl`) |
| `checks/` | spec check, LVS, layout structure checks, and planted faults (always on copies in `build/faults`) |
| `views/` | hand-over views: LEF of each cell and of the bank, behavioural Verilog of the bank |
| `tests/` | `run.tcl` runs `test_*.tcl`; `cases/` holds inputs the project writes itself |
| `docs/` | hand analysis, datasheet, characterization, entropy, sizing study (`sensitivity.md`), plots and layout pictures |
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
