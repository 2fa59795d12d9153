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
#   models   which sky130 model library the figures are signed off with
#   cells    the three rival cells: netlist, sub-circuit, polarity, device sizes
#   limits   the spec table (frozen after milestone 1, see docs/hand_analysis.md)

name rastab

supply {
  vdd {value 1.8 unit V}
}

# Process corners are named by what the devices do (tt, ss = slow n and slow p,
# ff = fast n and fast p). The library's sf/fs labels are swapped relative to
# its header, so rastab does not use sf/fs at all.
# ci: tt/27 and the two corners where the rows are worst in the full run
# (docs/characterization.md): ss/-40 C, the highest MNR of every topology (the
# least thermal noise against the same mismatch), so the most cells for 0.99
# bit; ss/125 C, the slowest cells and the highest bank current.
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

# N was set by the hand analysis at milestone 1 (docs/hand_analysis.md: 48,
# for the NAND latch) and is replaced by the entropy model's figure from the
# measured Monte Carlo spread (issue 4), for the topology chosen on measured
# figures (issue 7, docs/datasheet.md): the NOR latch, whose MNR (15 to 18 at
# the CI corners) is the lowest of the three. The criterion below asks for more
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

models {
  lib combined
}

# Device sizes in um. Each cell netlist refers to these as {<cell>_<key>}.
# Pin convention for every cell: the drive pins first, then Q QN VPWR VGND.
#   latch: S R Q QN VPWR VGND   balance knob dt = t_release(S) - t_release(R)
#   sa:    CLK INA INB Q QN VPWR VGND  balance knob dv = v(INA) - v(INB)
# In every cell a positive knob makes Q = 1.
cells {
  nor {
    title   "NOR SR latch"
    file    cells/nor/nor_sr.spice
    subckt  rastab_nor_sr
    kind    latch
    rest    1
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
    file    cells/nand/nand_sr.spice
    subckt  rastab_nand_sr
    kind    latch
    rest    0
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
    file    cells/sa/sa_latch.spice
    subckt  rastab_sa
    kind    sa
    rest    0
    # One width per row (0.84 um) so that neighbouring devices share their
    # diffusions in the layout; the tail is drawn as two halves of wt/2. A gate
    # length per role (lt tail, lin input pair, ln latch NMOS, lp latch PMOS,
    # lpre precharge, lb buffers); the layout (cells/sa_layout.tcl) draws one
    # length for all of them, so they are equal here (docs/sensitivity.md
    # studies unequal ones).
    sizes {
      wt   {value 1.68 unit um}
      win  {value 0.84 unit um}
      wn   {value 0.84 unit um}
      wp   {value 0.84 unit um}
      wpre {value 0.84 unit um}
      bwn  {value 0.84 unit um}
      bwp  {value 0.84 unit um}
      lt   {value 0.15 unit um}
      lin  {value 0.15 unit um}
      ln   {value 0.15 unit um}
      lp   {value 0.15 unit um}
      lpre {value 0.15 unit um}
      lb   {value 0.15 unit um}
    }
  }
}

# The spec table. cmp: le (measured <= limit), ge (measured >= limit),
# absle (|measured| <= limit). 'brief' is the figure the brief gave, printed
# beside every measured value. 'reason' is empty unless the limit differs from
# the brief, or the row was added (then it says from what it was derived).
limits {
  bank_current {
    quantity "average supply current of the bank of N cells at 100 MHz"
    cmp le  limit 200  unit uA
    brief   "200 uA"
    where   {views {schematic extracted} corners all}
    reason  ""
  }
  bank_size {
    quantity "cells in the bank (N)"
    cmp le  limit 64  unit cells
    brief   "64 cells"
    where   {views {schematic} corners all}
    reason  ""
  }
  leakage {
    quantity "supply current with enable low"
    cmp le  limit 50  unit nA
    brief   "50 nA at tt/27 C"
    where   {views {schematic extracted} corners {{tt 27}}}
    reason  ""
  }
  startup {
    quantity "first valid bit after enable"
    cmp le  limit 4  unit cycles
    brief   "4 clock cycles"
    where   {views {schematic extracted} corners worst}
    reason  ""
  }
  cell_area {
    quantity "area of one entropy cell (layout bounding box)"
    cmp le  limit 40  unit um^2
    brief   "40 um^2"
    where   {views {layout} corners none}
    reason  ""
  }
  entropy {
    quantity "Shannon entropy per XORed output, N from the Monte Carlo spread"
    cmp ge  limit 0.99  unit bit
    brief   "0.99 bit at every corner"
    where   {views {schematic extracted} corners all}
    reason  ""
  }
  skew_mean {
    quantity "systematic (Monte Carlo mean) balance skew of a cell, in units of its Monte Carlo spread Sigma"
    cmp absle  limit 0.58  unit Sigma
    brief   "(not in the brief)"
    where   {views {schematic} corners all}
    reason  "Added row, derived from the entropy model (docs/hand_analysis.md): a systematic skew m Sigma raises the cells a bank needs to N(0) exp(m^2/2). The bank carries N = 1.4 N(0); the schematic may spend half of that margin (in log), N(m) = sqrt(N N(0)), which gives m = 0.58 at the hand MNR."
  }
  skew_extracted {
    quantity "balance skew of the mismatch-free extracted cell, in units of the schematic Monte Carlo spread Sigma"
    cmp absle  limit 0.82  unit Sigma
    brief   "(not in the brief)"
    where   {views {extracted} corners all}
    reason  "Added row, derived from the entropy model (docs/hand_analysis.md): the extracted cell may spend the whole margin, N(m) = N = 1.4 N(0), which gives m = 0.82 at the hand MNR."
  }
}
