# bench/ngspice.tcl -- write ngspice decks, run them (also many in parallel),
# and read back their results.
#
# A deck reports its figures with lines  RESULT <key> <value...>  (ngspice echo);
# ng::results turns the log into a dict. A run that fails, or a log without
# the RESULT lines a caller needs, stops with one message naming the deck and
# its log.

source [file join [file dirname [info script]] .. spec spec.tcl]

namespace eval ng {
    variable root $::spec::root
}

proc ng::die {msg} {
    puts stderr "rastab: $msg"
    exit 1
}

# Command-line options "-name value ..." over their defaults; `more` names the
# options that have no default. An unknown name or a lone word stops the script.
proc ng::options {defaults argv {more {}}} {
    if {[llength $argv] % 2} { die "options come in pairs (-name value): '$argv'" }
    set o $defaults
    foreach {k v} $argv {
        set key [string trimleft $k -]
        if {![dict exists $defaults $key] && $key ni $more} {
            die "unknown option '$k' (known: [join [lmap n [concat [dict keys $defaults] $more] { string cat - $n }] {, }])"
        }
        dict set o $key $v
    }
    return $o
}

proc ng::build_dir {args} {
    variable root
    set b [expr {[info exists ::env(RASTAB_BUILD)] ? $::env(RASTAB_BUILD) : [file join $root build]}]
    set d [file normalize [file join $b {*}$args]]
    file mkdir $d
    return $d
}

# The model library for a spec: the kit's sky130.lib.spice, checked once. The
# cell decks use a copy of its sections without the legacy discrete models
# (corners/*, rescap/*: RF devices, vpp capacitors, SONOS, SRAM cells), which no
# rastab cell uses and which take most of ngspice's load time; the .param lines
# and continuous/ model files of each section are the kit's own, by absolute
# path (build/models/). Bank decks (which hold the kit's standard cells) ask
# for the full library with kind "full". libs.tech/ngspice keeps its MOSFET
# models in corners/, so it is always used whole.
proc ng::lib_file {S {kind continuous}} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        die "PDK_ROOT is not set (expected the directory holding sky130A)"
    }
    set lib [dict get $S models lib]
    set f [file join $::env(PDK_ROOT) sky130A libs.tech $lib sky130.lib.spice]
    if {![file readable $f]} { die "sky130 model library not found: $f (check PDK_ROOT)" }
    if {$kind eq "full" || $lib ne "combined"} { return $f }
    set out [file join [build_dir models] sky130A_${lib}_continuous.lib.spice]
    if {[file exists $out] && [file mtime $out] >= [file mtime $f]} { return $out }
    set dir [file dirname $f]
    set fh [open $f]; set text [read $fh]; close $fh
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.include\s+(\S+)} $line -> inc]} {
            if {[regexp {^(corners|rescap)/} $inc]} continue
            set line ".include [file join $dir $inc]"
        }
        lappend kept $line
    }
    # written under a temporary name, then renamed: a parallel run never reads half a file
    set tmp $out.[pid]
    set fh [open $tmp w]; puts $fh [join $kept \n]; close $fh
    file rename -force $tmp $out
    return $out
}

proc ng::check_tools {} {
    if {[auto_execok ngspice] eq ""} { die "ngspice not found on PATH" }
}

# Model section: the corner itself, or its local-mismatch section.
proc ng::section {corner mismatch} {
    expr {$mismatch ? "${corner}_mm" : $corner}
}

# Common head of every rastab deck: models, temperature, sizes, cell netlists.
proc ng::header {S title corner temp mismatch {lib continuous}} {
    variable root
    set lines [list "* $title" \
        ".lib [lib_file $S $lib] [section $corner $mismatch]" \
        ".temp $temp" \
        [spec::size_params $S]]
    dict for {name c} [dict get $S cells] {
        lappend lines ".include [file join $root [dict get $c file]]"
    }
    join $lines \n
}

# Write deck text into dir/name.sp, with the kit's spinit as .spiceinit beside it.
proc ng::write_deck {dir name text} {
    file mkdir $dir
    set spinit [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit]
    if {![file exists [file join $dir .spiceinit]]} {
        file copy -force $spinit [file join $dir .spiceinit]
    }
    set deck [file join $dir $name.sp]
    # written under a temporary name, then renamed: a reader never sees half a deck
    set fh [open $deck.tmp w]
    puts $fh $text
    puts $fh ".end"
    close $fh
    file rename -force $deck.tmp $deck
    return $deck
}

proc ng::log_of {deck} { return [file rootname $deck].log }

# Check a finished run: exit status, ngspice's own error lines, and the
# required RESULT keys. Returns the results dict.
proc ng::check_run {deck status need} {
    set log [log_of $deck]
    set text ""
    if {[file readable $log]} {
        set fh [open $log]; set text [read $fh]; close $fh
    }
    set errs [regexp -all -inline -line {^.*(?:[Ee]rror|failed!|Fatal|aborted).*$} $text]
    set r [results_text $text]
    if {$status != 0 || [llength $errs]} {
        set first [lindex [concat $errs [list "exit status $status"]] 0]
        die "ngspice failed on $deck ($first); see $log"
    }
    require $deck $r $need
    return $r
}

# Every key in need must be present and numeric in a deck's results.
proc ng::require {deck r need} {
    set log [log_of $deck]
    foreach k $need {
        if {![dict exists $r $k]} { die "no result '$k' from $deck; see $log" }
        foreach v [dict get $r $k] {
            if {![string is double -strict $v] || [string match -nocase *nan* $v]} {
                die "result '$k' from $deck is not a number ('$v'); see $log"
            }
        }
    }
    return $r
}

proc ng::results_text {text} {
    set r [dict create]
    foreach {- k v} [regexp -all -inline -line {^\s*"?RESULT\s+(\S+)\s*(.*?)"?\s*$} $text] {
        dict set r $k [string trim $v]
    }
    return $r
}

# Run one deck (in its own directory, so .spiceinit is read).
proc ng::run {deck {need {}}} {
    check_tools
    set dir [file dirname $deck]
    set log [log_of $deck]
    set status [catch {exec sh -c "cd '$dir' && exec ngspice -b '[file tail $deck]'" >$log 2>@1}]
    if {$status} { set status 1 }
    return [check_run $deck $status $need]
}

# Run a tool with stdin from /dev/null and its output in log. Returns "" when
# it exited 0, else how it ended (the sign-off gates fail on it).
proc ng::run_tool {log args} {
    if {![catch {exec {*}$args </dev/null >$log 2>@1} msg opts]} { return "" }
    set ec [dict get $opts -errorcode]
    switch [lindex $ec 0] {
        CHILDSTATUS { return "exited with status [lindex $ec 2]" }
        CHILDKILLED { return "was killed by [lindex $ec 2]" }
        default { return "could not run ($msg)" }
    }
}

# Run shell commands as parallel processes, jobs at a time; each one's output
# goes to its log file. Returns the exit statuses in order. Prints one progress
# line per finished command.
proc ng::run_jobs {cmds logs {jobs 0} {label run}} {
    if {$jobs <= 0} { set jobs [ncpu] }
    variable pending
    variable done_n 0
    array unset pending
    set queue {}
    for {set i 0} {$i < [llength $cmds]} {incr i} { lappend queue $i }
    set running 0
    set status [dict create]
    set total [llength $cmds]
    set t0 [clock milliseconds]
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set i [lindex $queue 0]
            set queue [lrange $queue 1 end]
            # the command runs in a subshell that sh waits for, so the pipe stays
            # open (and its end of file means the command ended) until it exits;
            # with the redirection on the command itself the pipe closed at once
            # and reap's blocking close waited for the jobs one by one, in order
            set fh [open "|sh -c {([lindex $cmds $i]) >'[lindex $logs $i]' 2>&1; exit \$?}" r]
            fconfigure $fh -blocking 0
            fileevent $fh readable [list ng::reap $fh]
            set pending($fh) $i
            incr running
        }
        vwait ng::done_n
        foreach fh [array names pending] {
            if {[info exists ::ng::finished($fh)]} {
                dict set status $pending($fh) $::ng::finished($fh)
                unset pending($fh) ::ng::finished($fh)
                incr running -1
                set k [dict size $status]
                set el [expr {([clock milliseconds] - $t0) / 1000.0}]
                set left [expr {$el / $k * ($total - $k)}]
                puts [format "  %s: %d of %d done, %.0f s elapsed, about %.0f s left" $label $k $total $el $left]
                flush stdout
            }
        }
    }
    lmap i [lsort -integer [dict keys $status]] { dict get $status $i }
}

# Run decks as parallel ngspice processes (jobs at a time). Returns a list of
# results dicts in the order of decks.
proc ng::run_many {decks {need {}} {jobs 0} {label run}} {
    check_tools
    set cmds [lmap d $decks { format "cd '%s' && exec ngspice -b '%s'" [file dirname $d] [file tail $d] }]
    set logs [lmap d $decks { log_of $d }]
    set res {}
    foreach d $decks st [run_jobs $cmds $logs $jobs $label] {
        lappend res [check_run $d $st $need]
    }
    return $res
}

proc ng::reap {fh} {
    read $fh
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set status [catch {close $fh}]
    set ::ng::finished($fh) $status
    incr ::ng::done_n
}

proc ng::ncpu {} {
    if {[info exists ::env(RASTAB_JOBS)] && [string is integer -strict $::env(RASTAB_JOBS)]} {
        return $::env(RASTAB_JOBS)
    }
    if {[catch {exec nproc} n]} { set n 2 }
    return $n
}

# Parse a log file on its own (for tests and reports).
proc ng::results {log} {
    set fh [open $log]; set t [read $fh]; close $fh
    results_text $t
}

# The kit's tt liberty text and the offset of a cell in it.
proc ng::hd_lib {cell} {
    set f [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    if {![file readable $f]} { die "liberty not found: $f (check PDK_ROOT)" }
    set fh [open $f]; set t [read $fh]; close $fh
    set i [string first "cell (\"sky130_fd_sc_hd__$cell\")" $t]
    if {$i < 0} { die "cell sky130_fd_sc_hd__$cell not in $f" }
    list $f $t $i
}

# Input pin capacitance (F) of a sky130_fd_sc_hd cell from the kit's tt liberty.
proc ng::hd_pin_cap {cell pin} {
    lassign [hd_lib $cell] f t i
    set j [string first "pin (\"$pin\")" $t $i]
    if {$j < 0 || ![regexp -start $j {\s+capacitance\s*:\s*([0-9.eE+-]+)} $t -> c]} {
        die "no capacitance for pin $pin of sky130_fd_sc_hd__$cell in $f"
    }
    # capacitive_load_unit is pF
    expr {$c * 1e-12}
}

# Internal energy (J) of one output transition of a sky130_fd_sc_hd cell, the
# mean of the first rise_power and fall_power entries (fastest input slew,
# smallest load) of the kit's tt liberty (energy unit pJ).
proc ng::hd_internal_energy {cell} {
    lassign [hd_lib $cell] f t i
    set e {}
    foreach kind {rise_power fall_power} {
        set j [string first $kind $t $i]
        if {$j < 0 || ![regexp -start $j {values\s*\(\s*"\s*([0-9.eE+-]+)} $t -> v]} {
            die "no $kind for sky130_fd_sc_hd__$cell in $f"
        }
        lappend e $v
    }
    expr {([lindex $e 0] + [lindex $e 1]) / 2.0 * 1e-12}
}

# Run the statistics helper model/fit.py (venv under build/); returns its
# "key value" lines as a dict.
proc ng::fit {mode file} {
    variable root
    set py [file join [build_dir] venv bin python]
    if {![file executable $py]} { die "no Python venv at $py (run 'make setup')" }
    if {[catch {exec $py [file join $root model fit.py] $mode $file 2>@1} out]} {
        die "model/fit.py $mode $file failed: $out"
    }
    set r [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) (\S+)$} $line -> k v]} { dict set r $k $v }
    }
    return $r
}
