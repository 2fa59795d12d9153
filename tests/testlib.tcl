# tests/testlib.tcl -- a tiny test harness. A test file sources this, calls
#   test <name> <script>
# where the script returns "" (pass) or a message (fail), or raises an error
# (fail), then calls `done`. Each result is one line: PASS|FAIL <name> ...
# Nothing is skipped.
# tests/run.tcl runs every tests/test_*.tcl in its own tclsh and counts them.

set ::tl_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::tl_root spec spec.tcl]

proc test {name script} {
    set t0 [clock milliseconds]
    set rc [catch {uplevel 1 $script} msg opts]
    set dt [format "%.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {$rc == 0 || $rc == 2} {
        if {$msg eq ""} {
            puts "PASS $name ($dt)"
        } else {
            puts "FAIL $name: $msg"
        }
    } else {
        puts "FAIL $name: error: $msg"
    }
    flush stdout
}

# Run a command; return {status stdout+stderr}.
proc run_cmd {args} {
    set status [catch {exec {*}$args 2>@1} out opts]
    regsub {\n?child process exited abnormally$} $out {} out
    if {$status} {
        set code [lindex [dict get $opts -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $opts -errorcode] 2]
        }
    }
    list $status $out
}

# The text of a file, or "" when it does not exist.
proc slurp {f} {
    if {![file readable $f]} { return "" }
    set fh [open $f]; set t [read $fh]; close $fh
    return $t
}

proc done {} { exit 0 }
