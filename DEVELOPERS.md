# Working on rastab

rastab designs metastability entropy cells at transistor level on SKY130 for open-silicon
designers who need a true random source that survives process mismatch. A block counts when it
meets its written specification over corners and mismatch, is clean in DRC and LVS, and still
meets it after parasitic extraction. The project grows by more blocks, benches, corners, sizes
and views, not machinery.

## The product

One spec file, `spec/rastab.tcl` (a Tcl dict): 1.8 V; tt, ss, ff at -40, 27, 125 C; 100 MHz
evaluation clock; bank size N; each cell's sizing; the specification table; a manifest of all
deliverables. Three rival hand-drawn cells of sky130_fd_pr nfet_01v8/pfet_01v8: a NOR SR latch, a
NAND SR latch (inputs A and B mirrored between the two gates), a StrongARM comparator with tied
inputs used as a latch harvester. Per cell: balance skew and its Monte Carlo spread,
input-referred noise skew, their ratio (MNR), entropy of an XOR of N cells against N (closed form,
then recomputed), the smallest N for 0.99 bit, energy per bit, layout area. A bank of N cells
feeds an XOR tree and a sampling flop (sky130_fd_sc_hd, referenced in place). Each cell has a
Magic Tcl layout; `make` lays out the chosen topology's bank whole. Hand-over: LEF, behavioural
Verilog, a datasheet comparing the three. Later: aging as per-device threshold shifts with the
power-up Markov model (-60..60 mV in 1 mV steps), a 6T power-up cell (write-and-read pattern test
on at most 16x16), a TERO pair, an SG13G2 port. Papers: `../shared/refs` (INDEX.md); cite by
title and section.

## The specification table

The limits never change; a limit found eased is restored.

- bank of N <= 64 cells at or under 200 uA average at 100 MHz;
- leakage with enable low <= 50 nA at tt/27 C;
- first valid bit <= 4 clock cycles after enable, for duty-cycled use;
- cell area <= 40 um^2;
- entropy >= 0.99 bit per output at every corner, with N computed from the Monte Carlo spread.

Rows may be added (systematic and extracted skew limits derived from the entropy model), never
loosened. The entropy row is judged on the mean over banks recomputed from the Monte Carlo spread
(never the closed form alone); the datasheet also gives the share of banks at or above 0.99 bit.

## Rules of the field

- Write as the field does: SPICE, ngspice control scripts, Magic Tcl or KLayout Python,
  Makefiles. Tcl for glue and checks; numpy and scipy for the entropy model.
- Draw every circuit here: no kit macro or bitcell is copied; only processes under `$PDK_ROOT`
  are used; no ideal element (switch, controlled or behavioural source) stays in a signed-off block.
- Commit sources, small views, datasheets and short reports; never GDS, waveforms or extraction
  output. Commit every test fixture. Waive no rule.
- Ask a package registry only for packages the project imports.
- Never compile for the host's own instruction set (gcc's native-architecture flag): gcc 12.2
  miscompiles under it on some hosts.
- Name no process or kit that is not on the machine, in tests too: a test of a wrong kit name
  uses the made-up name `nokit`.
- Project files speak of the specification: a limit is the specification's.

## The unmet list

Every CI run prints one list at its end (`checks/unmet.tcl`, committed as `docs/unmet.md`): each
figure of the specification not yet met (row, view, corner, limit, best value so far), each row
view not yet measured, and each deliverable of the manifest not yet built. It is empty only when
all are built and met. An unmet figure does not fail CI; everything else does: a bench that did
not run or parse, DRC or LVS errors, a planted fault not caught, a cross-check that disagrees.
Nothing is skipped. A test that fails and cannot be fixed now is listed in `tests/misses.tcl`
(its name, what its failure shows, why it cannot be fixed now): the run counts it as a miss, not a
failure, and the unmet list prints it; a listed test that passes, is skipped or does not run fails
the run. A failing test is listed there, never deleted or swapped for one that passes. No release while the list holds a row. A row that analysis and three recorded
attempts (`docs/attempts.md`) show out of reach stays in the list with its best figure.

## Checks that can be trusted

- Every gate (spec rows, DRC, LVS, extracted figures, layout checks) has planted cases just past
  its limit, for each side and kind, that must fail, and one just inside that must pass.
- For a check over several corners, ports or layers, a planted case in which a single item fails
  while the rest pass, once for each side of the limit and each term of the verdict.
- A test compares the corners, temperatures and limits that the benches and checks use with the
  spec file's values. The specification's rows themselves (limit, comparison, unit, text, views,
  corners) are written once more in `tests/test_spec_gate.tcl`, never read from the spec file: a
  spec that differs from them fails, and the spec check's gate cases plant around those values.
- The spec check judges only what it reads from the benches' result files: its gate cases
  (`tests/cases/spec_results.tcl`) write such files, so the unit scaling, the sign and every
  worst-case pick are judged too. A figure that cannot be a measurement (negative or zero where the
  quantity cannot be, NaN, infinite, out of range, garbled) is "not measured" (NONE), never PASS.
- Each reported figure is compared with an independent simulation, close enough to catch a
  factor of 2, a swapped edge or sense, and min for max.
- A figure counts only if a simulation or tool produced it in this run. Noise is physics sized
  from `.noise`, never tuned. Monte Carlo uses fixed seeds, and a test shows that mismatch ran
  (two seeds differ, one seed repeats).

## How runs are made

- `make` (the main job) and `make test` do all set-up on a fresh machine. `.ci/run` calls
  `make test`, installs what it uses (Debian packages; pip into a venv under `build/`), passes
  with an empty HOME, ends with `N passed, N failed`, and stays within 60 minutes on 2 cores
  (measured with `taskset -c 0,1`).
- One run folder per worker, one thread per ngspice run (`set num_threads=1`), parallel
  processes sharing the cores, fixed seeds, limits by count (samples, steps), never by seconds.
- Test inputs the project writes go in `tests/cases/`, files from elsewhere in `tests/fixtures/`.
- A bad spec value or a missing tool stops with one line naming the key and file, or the tool.
  Long runs print progress lines.

## Tools and facts

- Models: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`, with its `spinit`
  copied as `.spiceinit`; `*_mm` sections add local mismatch. The library's sf/fs labels are
  swapped against its header: corners are named by what the devices do (rastab uses tt, ss, ff).
- Mismatch is reseeded with `setseed K` before `mc_source`; `.option seed` pins every sample to
  one value. trnoise cannot be seeded in ngspice 45; trrandom under setseed repeats.
- Magic batch: `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
  x.tcl`; DRC errors are counted from `drc listall why`. A Tcl error in a batch script still
  exits 0: a step's result is written last, and a missing result is a failure. KLayout's
  sky130A_mr.drc checks nothing without `-rd feol=1 -rd beol=1 -rd offgrid=1`. netgen exits 0 on
  a mismatch: a pass is only `Circuits match uniquely.` in its final result with no property
  error and no pin-matching failure; it pairs pins by name, so the port order of the two
  `.subckt` lines is compared besides (checks/lvs.tcl). R+C extraction: flatten,
  `extract do resistance`, `extresist all`, `ext2spice extresist on`.
- Sign-off is on the GDS that is handed over: Magic draws and writes the GDS, a fresh Magic reads
  it back for DRC, the LVS netlist and (in a process of its own) the R+C extraction, and KLayout
  checks the same GDS. Magic writes a via1 cut only where the via region is 0.26 um square.
- Every planted fault (layout, ports, netlists, benches, fits) is a Tcl patch in
  `tests/cases/faults/` (first line: a deliberate test bug, then what it breaks), applied by
  `checks/faults.tcl` to a copy of the source tree whose own flow or bench runs; the product reads
  no fault switch. Nothing is written under `$PDK_ROOT`: the bank's
  standard-cell layouts are copied into build/ first.
