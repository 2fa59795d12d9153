# spec/spec.tcl -- the one loader of the rastab spec file.
#
#   source spec/spec.tcl
#   set S [spec::load]                 ;# spec/rastab.tcl, or $RASTAB_SPEC
#   spec::value $S supply vdd          ;# -> 1.8
#
# On a bad spec it prints one line
#   spec error: <file>: <key>: <what is wrong>
# on stderr and exits with status 2. Every rastab script loads the spec through here.

namespace eval spec {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Units the spec may use; a figure with any other unit (or none) is refused.
    variable units {V C Hz s uA nA cells cycles um um^2 bit Sigma}
    variable corner_names {tt ss ff}
    variable cmps {le ge absle}
    variable kinds {latch sa}
}

proc spec::default_file {} {
    variable root
    if {[info exists ::env(RASTAB_SPEC)] && $::env(RASTAB_SPEC) ne ""} {
        return $::env(RASTAB_SPEC)
    }
    return [file join $root spec rastab.tcl]
}

proc spec::die {file key msg} {
    puts stderr "spec error: $file: $key: $msg"
    exit 2
}

proc spec::is_number {x} { string is double -strict $x }

# A text with its comment lines (first non-blank character #) removed.
proc spec::uncomment {text} {
    join [lmap line [split $text \n] { expr {[regexp {^\s*#} $line] ? [continue] : $line} }] \n
}

# An N of the entropy model as printed: "-" when unknown (""), "> nmax" when
# not reached within the model's largest N (-1), else N.
proc spec::ncells {n nmax} {
    if {$n eq ""} { return - }
    if {$n < 0} { return "> [expr {$nmax eq "" ? "nmax" : $nmax}]" }
    return $n
}

# Read the file, drop comment lines, parse as a dict.
proc spec::read_dict {file} {
    if {![file readable $file]} { die $file (file) "cannot read the spec file" }
    set fh [open $file]
    set text [read $fh]
    close $fh
    set body [uncomment $text]
    if {[catch {dict size $body} err]} {
        die $file (file) "not a Tcl dict: $err"
    }
    return $body
}

# Fetch a key path; die naming the dotted path if it is missing.
proc spec::need {file d args} {
    if {![dict exists $d {*}$args]} {
        die $file [join $args .] "missing key"
    }
    return [dict get $d {*}$args]
}

# A figure {value V unit U}: check the unit and numeric value(s).
proc spec::figure {file d args} {
    variable units
    set f [need $file $d {*}$args]
    set key [join $args .]
    if {[catch {dict size $f}] || ![dict exists $f value]} {
        die $file $key "expected {value <number> unit <unit>}"
    }
    if {![dict exists $f unit] || [string trim [dict get $f unit]] eq ""} {
        die $file $key "figure without a unit"
    }
    set u [dict get $f unit]
    if {$u ni $units} { die $file $key "unknown unit '$u' (known: $units)" }
    foreach v [dict get $f value] {
        if {![is_number $v]} { die $file $key "value '$v' is not a number" }
    }
    return [dict get $f value]
}

proc spec::validate {file d} {
    variable corner_names
    variable cmps
    variable kinds
    variable root
    variable units
    need $file $d name

    set vdd [figure $file $d supply vdd]
    if {[llength $vdd] != 1 || $vdd <= 0} { die $file supply.vdd "supply must be one positive number, got '$vdd'" }
    if {$vdd > 1.98} { die $file supply.vdd "supply $vdd V is above the 1.8 V devices' 1.95 V rating" }
    if {[dict get $d supply vdd unit] ne "V"} { die $file supply.vdd "supply must be in V" }

    set procs [need $file $d corners process]
    if {[llength $procs] == 0} { die $file corners.process "no process corner" }
    foreach c $procs {
        if {$c ni $corner_names} { die $file corners.process "unknown corner '$c' (known: $corner_names)" }
    }
    set temps [figure $file $d corners temp]
    if {[dict get $d corners temp unit] ne "C"} { die $file corners.temp "temperatures must be in C" }
    foreach t $temps {
        if {$t < -55 || $t > 150} { die $file corners.temp "temperature $t C outside -55..150 C" }
    }
    foreach ct [need $file $d corners ci] {
        lassign $ct c t
        if {[llength $ct] != 2 || $c ni $procs || $t ni $temps} {
            die $file corners.ci "CI corner '$ct' is not one of the process corners at one of the temperatures"
        }
    }

    set f [figure $file $d clock freq]
    if {$f <= 0} { die $file clock.freq "clock frequency must be positive" }
    if {[dict get $d clock freq unit] ne "Hz"} { die $file clock.freq "clock frequency must be in Hz" }
    set e [figure $file $d clock edge]
    if {$e <= 0 || $e >= 0.25/$f} { die $file clock.edge "edge time must be positive and under a quarter period" }

    set n [figure $file $d bank N]
    if {![string is entier -strict $n] || $n <= 0} {
        die $file bank.N "N must be a positive integer, got '$n'"
    }
    set crit [need $file $d bank criterion]
    if {$crit ni {closed mean yield99}} { die $file bank.criterion "criterion must be closed, mean or yield99, got '$crit'" }
    set top [need $file $d bank topology]
    if {![dict exists $d cells $top]} { die $file bank.topology "no cell named '$top'" }

    set kit [need $file $d models kit]
    if {$kit ne "sky130A"} {
        die $file models.kit "process '$kit' is not one the cells are drawn in (known: sky130A)"
    }
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" && ![file isdirectory [file join $::env(PDK_ROOT) $kit]]} {
        die $file models.kit "process '$kit' not found under PDK_ROOT=$::env(PDK_ROOT)"
    }
    set lib [need $file $d models lib]
    if {$lib ni {combined ngspice}} { die $file models.lib "model library must be combined or ngspice, got '$lib'" }

    set cells [need $file $d cells]
    if {[dict size $cells] == 0} { die $file cells "no cell" }
    dict for {name c} $cells {
        foreach k {title file layout subckt kind rest judge sizes} { need $file $d cells $name $k }
        # the judging instant after release: within the evaluation half period
        set j [figure $file $d cells $name judge]
        if {[dict get $c judge unit] ne "s"} { die $file cells.$name.judge "the judging instant must be in s" }
        if {$j <= 0 || $j >= 0.5 / [value $d clock freq]} {
            die $file cells.$name.judge "judging instant $j s not inside the evaluation half period"
        }
        if {[dict get $c kind] ni $kinds} { die $file cells.$name.kind "kind must be one of $kinds" }
        if {[dict get $c rest] ni {0 1}} { die $file cells.$name.rest "rest level must be 0 or 1" }
        if {![file readable [file join $root [dict get $c file]]]} {
            die $file cells.$name.file "netlist '[dict get $c file]' not found"
        }
        if {[dict exists $c ci_corners]} {
            foreach ct [dict get $c ci_corners] {
                if {$ct ni [dict get $d corners ci]} {
                    die $file cells.$name.ci_corners "'$ct' is not one of corners.ci"
                }
            }
        }
        if {![file readable [file join $root [dict get $c layout]]]} {
            die $file cells.$name.layout "layout script '[dict get $c layout]' not found"
        }
        dict for {k s} [dict get $c sizes] {
            set v [figure $file $d cells $name sizes $k]
            if {[dict get $s unit] ne "um"} { die $file cells.$name.sizes.$k "sizes must be in um" }
            # a size whose key starts with l is a gate length, any other a width
            if {[string index $k 0] eq "l"} {
                if {$v < 0.15} { die $file cells.$name.sizes.$k "length $v um under the 0.15 um minimum" }
            } elseif {$v < 0.36} {
                die $file cells.$name.sizes.$k "width $v um under the 0.36 um minimum"
            }
        }
    }

    set limits [need $file $d limits]
    foreach row {bank_current bank_size leakage startup cell_area entropy skew_mean skew_extracted} {
        if {![dict exists $limits $row]} { die $file limits.$row "missing spec row" }
    }
    dict for {row r} $limits {
        foreach k {quantity cmp limit unit text where reason} { need $file $d limits $row $k }
        if {[dict get $r cmp] ni $cmps} { die $file limits.$row.cmp "cmp must be one of $cmps" }
        if {![is_number [dict get $r limit]]} { die $file limits.$row.limit "limit is not a number" }
        set u [dict get $r unit]
        if {[string trim $u] eq ""} { die $file limits.$row.unit "limit without a unit" }
        if {$u ni $units} { die $file limits.$row.unit "unknown unit '$u'" }
    }
    set man [need $file $d manifest]
    if {[dict size $man] == 0} { die $file manifest "no deliverable" }
    dict for {id item} $man {
        foreach k {what evidence} { need $file $d manifest $id $k }
        foreach ev [dict get $item evidence] {
            set kind [lindex $ev 0]
            switch -- $kind {
                test - file {
                    if {[llength $ev] != 2} { die $file manifest.$id.evidence "'$ev': expected {$kind NAME}" }
                }
                row {
                    if {[llength $ev] != 3} { die $file manifest.$id.evidence "'$ev': expected {row ROW VIEW}" }
                    if {![dict exists $limits [lindex $ev 1]]} { die $file manifest.$id.evidence "no spec row '[lindex $ev 1]'" }
                    if {[lindex $ev 2] ni {sch ext array lay}} { die $file manifest.$id.evidence "view '[lindex $ev 2]' is not sch, ext, array or lay" }
                }
                default { die $file manifest.$id.evidence "evidence kind '$kind' is not test, row or file" }
            }
        }
    }
    if {[figure $file $d bank N] > [dict get $limits bank_size limit]} {
        die $file bank.N "N = $n exceeds the bank_size limit [dict get $limits bank_size limit]"
    }
}

proc spec::load {{file ""}} {
    if {$file eq ""} { set file [default_file] }
    set d [read_dict $file]
    validate $file $d
    dict set d _file [file normalize $file]
    return $d
}

# Plain value of a figure: spec::value $S supply vdd -> 1.8
proc spec::value {d args} { dict get $d {*}$args value }

# The corners as a list of {process temp} pairs; "ci" gives the short list.
proc spec::corner_list {d {which all}} {
    if {$which eq "ci"} { return [dict get $d corners ci] }
    set out {}
    foreach c [dict get $d corners process] {
        foreach t [value $d corners temp] { lappend out [list $c $t] }
    }
    return $out
}

# The corners a cell is characterized at in a form: every corner in the full
# form; in the CI form the cell's own ci_corners where it has them (a subset
# of corners.ci), else corners.ci.
proc spec::cell_corners {d cell form} {
    if {$form ne "ci"} { return [corner_list $d all] }
    if {[dict exists $d cells $cell ci_corners]} { return [dict get $d cells $cell ci_corners] }
    return [dict get $d corners ci]
}

# .param lines for every cell's sizes: {<cell>_<key>} in the netlists.
proc spec::size_params {d} {
    set lines {}
    dict for {name c} [dict get $d cells] {
        dict for {k s} [dict get $c sizes] {
            lappend lines ".param ${name}_$k=[dict get $s value]"
        }
    }
    return [join $lines \n]
}

# Command line: tclsh spec/spec.tcl ?file?  -- load and validate, print one line.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set S [spec::load [lindex $argv 0]]
    puts "spec ok: [dict get $S _file]"
}
