# tests/cases/entropy_nreq.tcl -- entropy figures written by hand for the spec
# check's bank_size test: under <build>/entropy/ci/entropy.txt, for the bank
# topology at every CI corner, the spec's N, a mean entropy of one bit, and the
# given N_req (the N the criterion needs).
namespace eval cases {}
proc cases::entropy_nreq {S build nreq} {
    set dir [file join $build entropy ci]
    file mkdir $dir
    set top [dict get $S bank topology]
    set N [spec::value $S bank N]
    set fh [open [file join $dir entropy.txt] w]
    foreach ct [spec::corner_list $S ci] {
        lassign $ct corner temp
        foreach {k v} [list bank_N $N bank_H_mean 1.0 bank_H_mean_gauss 1.0 bank_H_p01 1.0 bank_yield 1.0 N_req $nreq] {
            puts $fh "$top $corner $temp $k $v"
        }
    }
    close $fh
}
