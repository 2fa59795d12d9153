# Attempts on the rows not met

The specification's limits stay as they are. A row that analysis and three recorded attempts show
out of reach stays in the unmet list (docs/unmet.md) with its best figure. This file records the
attempts on the rows the NOR bank misses: bank_current, entropy and bank_size.

## The analysis

The current row allows 200 uA x 1.8 V / 100 MHz = 3.6 pJ per output bit for the whole bank. A
bank of cells with mismatch-to-noise ratio MNR needs about N = 7.6 x MNR cells for 0.99 bit in
99 % of banks (`model/entropy.py nreq`: MNR 4 -> 30, 8 -> 62, 15 -> 118), so each cell, with its
share of clock, XOR tree and flop, may spend about 470 fJ / MNR per evaluation. The NOR latch at
MNR 15 may spend about 31 fJ; it spends 41 to 56 fJ in the cell alone and about 40 fJ of clock
and XOR tree per cell. The two rows pull against each other: fewer cells save current and lose
entropy.

## Attempt 1: the noise model (bench/noise.tcl)

The first bench held one noise source at the balanced operating point's density over the whole
window and let its multi-cycle runs take 50 ps steps over 5 ps noise samples. Both overstated the
noise (NOR at tt/27 C: sigma_n 280 fs, MNR 8.4). With one Gaussian current source per device, its
density from `.noise` of that device at its bias along the release (every 10 ps), sigma_n is
159 fs and the MNR 14.8: the honest figure is worse, and N grows with it. No tuning of the noise
is allowed, so this attempt moved the figure the wrong way and closed no row.

## Attempt 2: sizing the latches (docs/sensitivity.md)

A linear-response study (each device's threshold sensitivity and impulse sensitivity) over the
NOR and NAND latches' sizes: the NOR's MNR moves only from 9.8 to 12.8 (longer gates lower the
offset and the noise together), the NAND's stays above 20. At the best NOR sizing N for 0.99 bit
in 99 % of banks is 88, over the 64 of the bank_size row, and N x energy is 5.3 pJ against 3.6 pJ.

## Attempt 3: the StrongARM harvester with long devices (docs/sensitivity.md)

The clocked comparator separates offset (input and latch pair area) from noise (integration
capacitance): long input and latch gates bring its predicted MNR from 21 down to 3.8 and N to 32.
That bank of 32 draws 206 uA in the schematic (73 fJ per cell and evaluation, 43 fJ of clock, XOR
tree and flops per cell), before the wiring that raised the NOR bank's current 1.77 times once
laid out; and its 1 um latch gates need a new floorplan (the present StrongARM layout is
47.2 um^2 against the 40 um^2 row). This is the direction that can close the rows: a StrongARM
sized for low MNR at lower energy per evaluation, in two rows of devices.

## Where this leaves the rows

bank_current, entropy and bank_size stay in the unmet list with their best figures from each run.
