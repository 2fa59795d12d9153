# DELIBERATE TEST BUG -- a planted fault for rastab's cell checks, never part of the product.
# It makes the balance search report every balance point 200 fs higher than
# the point it found (bench/balance_skew.tcl, bal::balance_points: the knob,
# for a latch the skew in seconds, moved by +200e-15), 20 of the search's
# 10 fs resolutions. The cross-check releases the cell at the reported point
# plus and minus three resolutions, both now on one side of the true balance
# point: the cell must resolve to the same rail both times, and the check must
# fail it. checks/faults.tcl edits the copy of bench/balance_skew.tcl; a test
# runs the copy's cross-check on the NOR latch.

set fault::edit {bench/balance_skew.tcl {set k \[expr \{\(\$lo \+ \$hi\) / 2\.0\}\]} {set k [expr {($lo + $hi) / 2.0 + 200e-15}]}}
