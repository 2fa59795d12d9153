# rastab specification: the single source of truth.
#
# This file is a Tcl dict literal, read by spec/spec.tcl (spec::load), never sourced.
# Lines whose first non-blank character is '#' are comments and are dropped before parsing.
# Units are written beside every figure; the loader rejects a figure without its unit.
#
# Layout of the dict:
#   supply   the supply rail
#   corners  process corners and temperatures; 'ci' is the short list CI runs
#   clock    evaluation clock, and the edge time of the bench stimuli
#   bank     bank size N and the topology the bank is built from
#   models   the process kit under $PDK_ROOT and which of its model libraries
#            the figures are signed off with
#   cells    the three rival cells: netlist, sub-circuit, polarity, device sizes
#   limits   the specification table (its limits never change; rows may be added)
#   manifest every deliverable, with the evidence that shows it built

name rastab

supply {
  vdd {value 1.8 unit V}
}

# Process corners are named by what the devices do (tt, ss = slow n and slow p,
# ff = fast n and fast p). The library's sf/fs labels are swapped relative to
# its header, so rastab does not use sf/fs at all.
# ci: tt/27, ss/-40 and ss/125. What the full run (make mc-full, 500 samples,
# nine corners) shows of them:
# - ss/-40 C: the NOR latch's highest MNR, 15.6 against 13.8 at ff/-40 and 14.3
#   at tt/-40 (docs/characterization.md, table). It is not the highest of every
#   topology: the NAND latch's is at ff/-40 (27.8; 25.1 at ss/-40), the
#   StrongARM's at tt/-40 (27.9; 27.8 at ss/-40). Nor does it ask the most
#   cells: the NOR's N required (yield99) is 131 at ss/-40, 144 at ff/-40 and
#   137 at tt/27, and its mean entropy at N = 64 is lowest at ff/-40 (0.969,
#   resampled; 0.978 at ss/-40) (docs/entropy.md, the two tables).
# - ss/125 C: the highest bank current of the three CI corners, 328.0 uA
#   against 325.5 at tt/27 and 284.1 at ss/-40 (docs/datasheet.md, make
#   datasheet; the bank benches run at the CI corners only).
corners {
  process {tt ss ff}
  temp    {value {-40 27 125} unit C}
  ci      {{tt 27} {ss 125} {ss -40}}
}

# edge: rise/fall time (0-100 %) of the release edges in the cell benches,
# matched to what the bank's clock drivers deliver to the cells (a clkinv_4
# driving eight NOR cells: 76 ps from 80 % to 20 %, about 130 ps end to end).
clock {
  freq {value 100e6 unit Hz}
  edge {value 130e-12 unit s}
}

# N was first set by the hand analysis (docs/hand_analysis.md) and is replaced
# by the entropy model's figure from the measured Monte Carlo spread, for the
# topology chosen on measured figures (docs/datasheet.md): the NOR latch, whose MNR is the
# lowest of the three at every corner of the full run (docs/characterization.md, make
# mc-full: NOR 13.4 at tt/27, 12.2 at ss/125, 15.6 at ss/-40, 11.5 to 15.6 over the nine
# corners; NAND 19.0 to 27.8; StrongARM 19.8 to 27.9; the CI form's 40 samples give the NOR
# 14.8, 14.5 and 17.6 at those three corners, docs/datasheet.md). The criterion below asks for more
# cells than the bank_size limit allows (docs/datasheet.md gives the figure per
# corner), so N is held at that limit, 64, where the mean entropy is highest
# within it; the spec check reports the rows this leaves unmet. No limit is
# changed for it.
# criterion: how the entropy model sizes N (model/entropy.py): yield99 = 99 % of
# banks at or above the entropy limit, by both recomputes (the most demanding of
# closed form, recomputed mean and yield).
bank {
  N         {value 64 unit cells}
  topology  nor
  source    "entropy model, held at the bank_size limit"
  criterion yield99
}

# kit: the process under $PDK_ROOT whose devices the cells are drawn in;
# lib: libs.tech/combined signs off (docs/characterization.md compares it with
# libs.tech/ngspice).
models {
  kit sky130A
  lib combined
}

# Device sizes in um. Each cell netlist refers to these as {<cell>_<key>}.
# file: the cell's netlist; layout: its Magic Tcl drawing (a namespace named
# after the cell's kind, with a proc draw; layout/build_cell.tcl calls it).
# judge: the instant after release at which the benches read each outcome
# (balance search, noise skew, XOR check); every copy must have resolved by
# then, which the benches check.
# Pin convention for every cell: the drive pins first, then Q QN VPWR VGND.
#   latch: S R Q QN VPWR VGND   balance knob dt = t_release(S) - t_release(R)
#   sa:    CLK INA INB Q QN VPWR VGND  balance knob dv = v(INA) - v(INB)
# In every cell a positive knob makes Q = 1.
cells {
  nor {
    title   "NOR SR latch"
    file    cells/nor_latch/nor_latch.spice
    layout  cells/nor_latch/layout.tcl
    subckt  rastab_nor_sr
    kind    latch
    rest    1
    judge   {value 0.8e-9 unit s}
    sizes {
      wn  {value 0.65 unit um}
      wp  {value 1.30 unit um}
      l   {value 0.15 unit um}
      bwn {value 0.42 unit um}
      bwp {value 0.84 unit um}
    }
  }
  nand {
    title   "NAND SR latch"
    file    cells/nand_latch/nand_latch.spice
    layout  cells/nand_latch/layout.tcl
    subckt  rastab_nand_sr
    kind    latch
    rest    0
    judge   {value 0.8e-9 unit s}
    # CI characterizes the rival cells at tt/27 C only; make mc-full at every corner
    ci_corners {{tt 27}}
    sizes {
      wn  {value 1.00 unit um}
      wp  {value 0.84 unit um}
      l   {value 0.15 unit um}
      bwn {value 0.42 unit um}
      bwp {value 0.84 unit um}
    }
  }
  sa {
    title   "StrongARM latch harvester"
    file    cells/strongarm/strongarm.spice
    layout  cells/strongarm/layout.tcl
    subckt  rastab_sa
    kind    sa
    rest    0
    judge   {value 2e-9 unit s}
    ci_corners {{tt 27}}
    # A gate length per role (lt tail, lin input pair, ln latch NMOS, lp latch
    # PMOS, lpre precharge, lb buffers, ld the dummies beside the latch
    # devices), each drawn as given: the layout (cells/strongarm/layout.tcl)
    # places its gate columns from the lengths. The dummies are as wide as the
    # device beside them, at the shortest gate: a gate on each side of every
    # regenerating device within 40 um^2 (at the latch NMOS's 1.0 um they set
    # the cell at 48.35 um^2).
    # Long input and latch NMOS gates, as the sizing study (docs/sensitivity.md)
    # points to; one width (0.42 um) for every device so that neighbours in a
    # row share their diffusions (the tail is drawn as two halves of wt/2).
    sizes {
      wt   {value 0.84 unit um}
      win  {value 0.42 unit um}
      wn   {value 0.42 unit um}
      wp   {value 0.42 unit um}
      wpre {value 0.42 unit um}
      bwn  {value 0.42 unit um}
      bwp  {value 0.42 unit um}
      lt   {value 0.15 unit um}
      lin  {value 0.50 unit um}
      ln   {value 1.00 unit um}
      lp   {value 0.15 unit um}
      lpre {value 0.15 unit um}
      lb   {value 0.15 unit um}
      ld   {value 0.15 unit um}
    }
  }
}

# The specification table. cmp: le (measured <= limit), ge (measured >= limit),
# absle (|measured| <= limit). 'text' is the row as the specification states it,
# printed beside every measured value. 'reason' is empty for the five rows of
# the specification and, for an added row, says from what it was derived.
limits {
  bank_current {
    quantity "average supply current of the bank of N cells at 100 MHz"
    cmp le  limit 200  unit uA
    text    "200 uA"
    where   {views {schematic extracted} corners all}
    reason  ""
  }
  bank_size {
    quantity "cells in the bank (N)"
    cmp le  limit 64  unit cells
    text    "64 cells"
    where   {views {schematic} corners all}
    reason  ""
  }
  leakage {
    quantity "supply current with enable low"
    cmp le  limit 50  unit nA
    text    "50 nA at tt/27 C"
    where   {views {schematic extracted} corners {{tt 27}}}
    reason  ""
  }
  startup {
    quantity "first valid bit after enable"
    cmp le  limit 4  unit cycles
    text    "4 clock cycles"
    where   {views {schematic extracted} corners worst}
    reason  ""
  }
  cell_area {
    quantity "area of one entropy cell (layout bounding box)"
    cmp le  limit 40  unit um^2
    text    "40 um^2"
    where   {views {layout} corners none}
    reason  ""
  }
  entropy {
    quantity "Shannon entropy per XORed output, N from the Monte Carlo spread"
    cmp ge  limit 0.99  unit bit
    text    "0.99 bit at every corner"
    where   {views {schematic extracted} corners all}
    reason  ""
  }
  skew_mean {
    quantity "systematic (Monte Carlo mean) balance skew of a cell, in units of its Monte Carlo spread Sigma"
    cmp absle  limit 0.57  unit Sigma
    text    "(added row)"
    where   {views {schematic} corners all}
    reason  "Added row, derived from the entropy model (docs/hand_analysis.md): a systematic skew m Sigma raises the cells a bank needs to N(0) exp(m^2/2). The bank carries N = 1.4 N(0); the schematic may spend half of that margin (in log), N(m) = sqrt(N N(0)), which gives m = 0.575 at the hand MNR, held at 0.57 (never above the derived figure)."
  }
  skew_extracted {
    quantity "balance skew of the mismatch-free extracted cell, in units of the schematic Monte Carlo spread Sigma"
    cmp absle  limit 0.81  unit Sigma
    text    "(added row)"
    where   {views {extracted} corners all}
    reason  "Added row, derived from the entropy model (docs/hand_analysis.md): the extracted cell may spend the whole margin, N(m) = N = 1.4 N(0), which gives m = 0.814 at the hand MNR, held at 0.81 (never above the derived figure)."
  }
}

# The deliverables. Each item names its evidence: {test NAME} a test of this
# name (a glob) passed in the run's record (build/tests/results.txt), {row ROW
# VIEW} the spec check measured that row in that view (not necessarily met),
# {file PATH} the file exists. An item without evidence is not built yet. The
# unmet list (checks/unmet.tcl) prints every item whose evidence is missing.
manifest {
  cell.nor            {what "NOR SR latch, transistor netlist"          evidence {{file cells/nor_latch/nor_latch.spice} {test resolve_nor}}}
  cell.nand           {what "NAND SR latch, transistor netlist"         evidence {{file cells/nand_latch/nand_latch.spice} {test resolve_nand}}}
  cell.sa             {what "StrongARM harvester, transistor netlist"   evidence {{file cells/strongarm/strongarm.spice} {test resolve_sa}}}
  bench.nor.balance   {what "NOR balance skew, nominal"                 evidence {{test nominal_balance_nor} {test balance_cross_check_nor}}}
  bench.nand.balance  {what "NAND balance skew, nominal"                evidence {{test nominal_balance_nand} {test balance_cross_check_nand}}}
  bench.sa.balance    {what "StrongARM balance skew, nominal"           evidence {{test nominal_balance_sa} {test balance_cross_check_sa}}}
  bench.nor.noise     {what "NOR noise skew from .noise"                evidence {{test static_noise_matches_dot_noise_nor}}}
  bench.nand.noise    {what "NAND noise skew from .noise"               evidence {{test static_noise_matches_dot_noise_nand}}}
  bench.sa.noise      {what "StrongARM noise skew from .noise"          evidence {{test static_noise_matches_dot_noise_sa}}}
  bench.nor.mc        {what "NOR Monte Carlo of the balance skew"       evidence {{test results_nor_tt_27} {test different_seeds_differ} {test same_seed_same_balance}}}
  bench.nand.mc       {what "NAND Monte Carlo of the balance skew"      evidence {{test results_nand_tt_27}}}
  bench.sa.mc         {what "StrongARM Monte Carlo of the offset"       evidence {{test results_sa_tt_27}}}
  bench.nor.corners   {what "NOR characterized at the CI corners (make mc-full: all nine)" evidence {{test results_nor_ss_125} {test results_nor_ss_-40}}}
  bench.nand.corners  {what "NAND characterized at every corner (CI: tt/27 C; make mc-full: all nine)" evidence {{test results_nand_tt_27} {file docs/characterization.md}}}
  bench.sa.corners    {what "StrongARM characterized at every corner (CI: tt/27 C; make mc-full: all nine)" evidence {{test results_sa_tt_27} {file docs/characterization.md}}}
  layout.nor          {what "NOR layout (Magic Tcl), mirrored, dummies, guard ring" evidence {{test layout_nor_structure} {test layout_nor_area_cross_check}}}
  layout.nand         {what "NAND layout (Magic Tcl)"                   evidence {{test layout_nand_structure} {test layout_nand_area_cross_check}}}
  layout.sa           {what "StrongARM layout (Magic Tcl)"              evidence {{test layout_sa_structure} {test layout_sa_area_cross_check}}}
  drc.nor             {what "NOR DRC, Magic and KLayout"                evidence {{test layout_nor_drc}}}
  drc.nand            {what "NAND DRC, Magic and KLayout"               evidence {{test layout_nand_drc}}}
  drc.sa              {what "StrongARM DRC, Magic and KLayout"          evidence {{test layout_sa_drc}}}
  lvs.nor             {what "NOR LVS with pins and sizes"               evidence {{test layout_nor_lvs}}}
  lvs.nand            {what "NAND LVS with pins and sizes"              evidence {{test layout_nand_lvs}}}
  lvs.sa              {what "StrongARM LVS with pins and sizes"         evidence {{test layout_sa_lvs}}}
  pex.nor             {what "NOR R+C extraction, balance re-simulated"  evidence {{test layout_nor_extracted} {row skew_extracted ext}}}
  pex.nand            {what "NAND R+C extraction, balance re-simulated" evidence {{test layout_nand_extracted}}}
  pex.sa              {what "StrongARM R+C extraction, balance re-simulated" evidence {{test layout_sa_extracted}}}
  entropy.model       {what "entropy model: closed form, recompute over banks, yield" evidence {{test recompute_matches_lemma1} {test mnr_zero_gives_one_bit} {row entropy sch}}}
  entropy.xor_check   {what "transistor-level XOR check of the model"   evidence {{test xor_bank_N*}}}
  bank.netlist        {what "bank of N cells, XOR tree, sampling flop"  evidence {{test bench_bank_is_the_lvs_bank}}}
  bank.current        {what "bank average current"                      evidence {{row bank_current sch}}}
  bank.leakage        {what "bank leakage with enable low"              evidence {{row leakage sch}}}
  bank.startup        {what "first valid bit after enable"              evidence {{row startup sch}}}
  bank.energy         {what "energy per bit"                            evidence {{test committed_datasheet_matches_the_results}}}
  bank.layout         {what "bank laid out whole, DRC and LVS"          evidence {{test bank_drc_both_tools} {test bank_lvs_transistor_level_cells}}}
  bank.extracted      {what "extracted bank re-simulated"               evidence {{row bank_current ext} {row leakage ext} {row startup ext}}}
  view.lef            {what "LEF of the cells and the bank"             evidence {{file views/rastab_bank.lef} {test committed_lefs_match_the_layouts}}}
  view.verilog        {what "behavioural Verilog of the bank"           evidence {{file views/rastab_bank.v} {test model_bias_statistics}}}
  view.datasheet      {what "datasheet comparing the three cells"       evidence {{file docs/datasheet.md} {test committed_datasheet_matches_the_results}}}
  fault.pulldown      {what "planted: a NOR pull-down doubled in width" evidence {{test fault_pulldown_doubled_fails_skew_and_entropy} {test fault_nor_pulldown_doubled_breaks_balance}}}
  fault.load_q        {what "planted: an extra metal run loading only Q's side (in the GDS)" evidence {{test fault_load_q_nor}}}
  fault.short         {what "planted: two nets shorted (Q to QN in each cell, two tracks in the bank)" evidence {{test fault_short_*}}}
  fault.cut_spacing   {what "planted: a cut spacing one grid step under the rule, and one at it" evidence {{test fault_cut_spacing_under_*} {test fault_cut_spacing_at_*}}}
  fault.open_net      {what "planted: a net opened (an output riser in each cell, a track in the bank)" evidence {{test fault_open_nor} {test fault_open_nand} {test fault_open_sa} {test fault_open_bank}}}
  fault.missize       {what "planted: W and L just past netgen's 1 % in the layout only, W just inside" evidence {{test fault_w_past_*} {test fault_l_past_*} {test fault_w_inside_*} {test gate_missize_steps_straddle_the_setup_tolerance}}}
  fault.port_swap     {what "planted: two ports swapped in a schematic's .subckt line" evidence {{test fault_swap_inputs_*} {test fault_swap_outputs_*} {test fault_swap_both_*}}}
  fault.ties          {what "planted: Q tied to VGND, the inputs tied together, a contact removed" evidence {{test fault_tie_q_vgnd_*} {test fault_tie_inputs_*} {test fault_open_via_*}}}
  fault.structure     {what "planted: a guard-ring gap, a stub on one output" evidence {{test fault_ring_gap_nor} {test fault_q_stub_nor}}}
  gate.inputs         {what "every sign-off gate fails on a missing, cut or garbled input" evidence {{test gate_*_fails} {test gate_*_fail}}}
  gate.spec           {what "the spec check's gate: the rows pinned in a test, planted result files (scaling, sign, worst-case picks, figures refused)" evidence {{test spec_rows_are_the_specifications} {test pinned_*} {test gate_spec_*} {test model_n_required_is_the_largest}}}
  tests.misses        {what "failing tests listed as misses, every other failure fails the run" evidence {{file tests/misses.tcl} {test runner_*} {test unmet_list_prints_a_listed_miss}}}
  kit.untouched       {what "nothing written under the kit by the bank flow" evidence {{test kit_unchanged_by_the_bank_flow} {test kit_check_catches_a_written_file} {test bank_std_cells_read_from_the_copy}}}
  later.aging         {what "aging: per-device threshold shifts, power-up Markov model (-60..60 mV, 1 mV steps)" evidence {}}
  later.sram6t        {what "6T power-up cell with its write-and-read pattern test (at most 16x16)" evidence {}}
  later.tero          {what "TERO pair"                                 evidence {}}
  later.sg13g2        {what "SG13G2 port"                               evidence {}}
}
