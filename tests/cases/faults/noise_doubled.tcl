# DELIBERATE TEST BUG -- a planted fault for rastab's characterization checks, never part of the product.
# It makes every device's noise density four times too large (the transient
# sources twice too large) along the release, so the noise skew sigma_n comes
# out about twice the linear-response prediction; the prediction check must
# fail it. checks/faults.tcl appends it to a copy of bench/noise.tcl, whose
# density profile it wraps; a test runs the copy's noise-skew bench.

set fault::append_to bench/noise.tcl

if {[info commands ::noise::profile] ne ""} {
    rename ::noise::profile ::noise::profile_clean
    proc ::noise::profile {args} {
        set prof [::noise::profile_clean {*}$args]
        dict set prof S [lmap pt [dict get $prof S] { lmap x $pt { expr {$x * 4.0} } }]
    }
}
