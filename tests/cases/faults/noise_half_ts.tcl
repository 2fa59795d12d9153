# DELIBERATE TEST BUG -- a planted fault for rastab's noise benches, never part of the product.
# It sizes the transient noise sources with ts where 2 ts belongs: each
# device's Gaussian samples get the variance S / ts in place of S / (2 ts)
# (bench/noise.tcl, noise::sigmas), so every source is sqrt 2 too large, as
# if every density were doubled. The cell at rest then shows about 1.41 times
# the rms of .noise through the same filter: the static noise check (10 %)
# must fail it. checks/faults.tcl edits the copy of bench/noise.tcl; a test
# runs the copy's static transient and .noise benches.

set fault::edit {bench/noise.tcl {\$w \* \$y\) / \(2 \* \$ts\)\)} {$w * $y) / $ts)}}
