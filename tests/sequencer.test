package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sequencer]

# kit models of the clock-gate cell
proc cell_models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set files [list [file join $folder sg13g2_stdcell.v] [file join $folder sg13g2_udp.v]]
    foreach file $files {
        if {![file exists $file]} {
            error "missing cell models $file"
        }
    }
    return $files
}

# compiles the testbench against one netlist of the sequencer and returns its log
proc run_bench {design} {
    set dir [makeDirectory bench[incr ::bench_count]]
    set image [file join $dir tb.vvp]
    exec iverilog -g2012 -o $image [file join $::cases tb.sv] $design {*}[cell_models] 2>@1
    exec vvp -n $image
}

# failures counted by the testbench; a log without the count is an error
proc failures {log} {
    if {![regexp -line {^failures = (\d+)$} $log -> count]} {
        error "no failure count in the testbench log"
    }
    set lines [regexp -all -inline -line {^FAIL.*$} $log]
    list $count [llength $lines]
}

test rtl "the RTL passes every check of the testbench" -body {
    failures [run_bench [file join $root rtl sequencer.sv]]
} -result {0 0}

test netlist "the synthesised netlist passes every check of the testbench" -body {
    set netlist [file join $root build sequencer sequencer_syn.v]
    if {![file exists $netlist]} {
        error "no synthesised netlist $netlist, run make build first"
    }
    failures [run_bench $netlist]
} -result {0 0}

test count-missing "a log without the failure count is an error" -body {
    failures "ok 1 ps: case 1\n"
} -returnCodes error -result "no failure count in the testbench log"

test count-failed "failing checks are counted" -body {
    failures "FAIL 10 ps: case 2\nfailures = 1\n"
} -result {1 1}

cleanupTests
