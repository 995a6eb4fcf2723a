package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases tran_bench]
source [file join $root scripts tran_bench.tcl]

proc deck {} {
    tran_bench::read_file [file join $::cases rc.sp]
}

proc composed {{step 4n}} {
    split [string trimright [tran_bench::compose [deck] $::cases /run/header.spice /run/cells.spice $step]] \n
}

# runs main in a scratch folder with the fake simulator, returns its exit code and output
proc run_main {args} {
    run_main_with {} {*}$args
}

# the same, with words given before the deck
proc run_main_with {before args} {
    set dir [makeDirectory run[incr ::run_count]]
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_HEADER) /run/header.spice
    set ::env(SIGNOFF_NETLIST) /run/cells.spice
    set ::env(TRAN_BENCH_SIMULATOR) [list [info nameofexecutable] [file join $::cases fake_ngspice.tcl]]
    set channel [open [file join $dir out.txt] w]
    set code [catch {tran_bench::main [list {*}$before [file join $::cases rc.sp] {*}$args] $channel} result]
    close $channel
    array unset ::env
    array set ::env $saved
    set ::last_run $dir
    set text [tran_bench::read_file [file join $dir out.txt]]
    if {$code} {
        return [list error $result]
    }
    list $result $text
}
set run_count 0

test compose-order {netlist after the title, header last before .end} -body {
    set lines [composed]
    list [lindex $lines 1] [lindex $lines end-2] [lindex $lines end-1] [lindex $lines end]
} -result {{.include /run/cells.spice} .endc {.include /run/header.spice} .end}

test compose-paths {relative includes become absolute} -body {
    set lines [composed]
    list [expr {[lsearch -exact $lines ".include [file join $root spice arireg.spice]"] >= 0}] \
        [expr {[lsearch -exact $lines ".include [file join $root benches measure window.ctl]"] >= 0}]
} -result {1 1}

test compose-step {the maximum step of the attempt replaces the deck's} -body {
    set lines [composed 7n]
    list [lsearch -all -inline -regexp $lines {^set tran_max}] [lsearch -exact $lines {set tran_max = 10n}]
} -result {{{set tran_max = 7n}} -1}

test compose-no-step {a deck without tran_max is refused} -body {
    tran_bench::compose [string map {{set tran_max = 10n} {}} [deck]] $cases h n 4n
} -returnCodes error -result {deck must set tran_max exactly once, found 0}

test compose-two-steps {a deck setting tran_max twice is refused} -body {
    tran_bench::compose [string map {{set tran_max = 10n} "set tran_max = 10n\nset tran_max = 5n"} [deck]] $cases h n 4n
} -returnCodes error -result {deck must set tran_max exactly once, found 2}

test compose-options {a deck with its own options is refused} -body {
    tran_bench::compose [string map {{.param iload=0} ".param iload=0\n.option reltol=1e-2"} [deck]] $cases h n 4n
} -returnCodes error -match glob -result {deck sets its own models or options:*}

test compose-no-end {a deck without .end is refused} -body {
    tran_bench::compose [string map {.end {}} [deck]] $cases h n 4n
} -returnCodes error -result {deck does not end with .end}

test compose-no-title {a deck that starts with a dot line is refused} -body {
    tran_bench::compose ".include x\n.end\n" $cases h n 4n
} -returnCodes error -result {deck has no title line}

test compose-method {an attempt with gear sets the method after the step} -body {
    set lines [split [string trimright [tran_bench::compose [deck] $cases h n 5n gear]] \n]
    set at [lsearch -exact $lines {set tran_max = 5n}]
    lindex $lines [expr {$at + 1}]
} -result {option method=gear}

test compose-no-method {an attempt without a method leaves the deck's} -body {
    lsearch -all -inline -glob [composed] {option method*}
} -result {}

test compose-extra-options {options given to the bench follow the netlist} -body {
    set lines [split [string trimright [tran_bench::compose [deck] $cases h /run/cells.spice 5n {} "reltol=5e-3  rshunt=1e11"]] \n]
    lrange $lines 1 2
} -result {{.include /run/cells.spice} {.option reltol=5e-3  rshunt=1e11}}

test compose-garbled-options {options that are not name=value words are refused} -body {
    tran_bench::compose [deck] $cases h n 5n {} "reltol 5e-3"
} -returnCodes error -result {options must be name=value words: reltol 5e-3}

test compose-swap {an instance of the swapped subcircuit takes the other one} -body {
    set text [string map {{R1 in out 1k} "R1 in out 1k\nXdut in out arireg\nXother in out divider"} [deck]]
    set lines [split [tran_bench::compose $text $cases h n 5n {} {} {arireg arireg_rtl}] \n]
    list [lsearch -all -inline -glob $lines X*]
} -result {{{Xdut in out arireg_rtl} {Xother in out divider}}}

test compose-swap-parameters {the subcircuit is found before instance parameters} -body {
    set text [string map {{R1 in out 1k} "R1 in out 1k\nXdut in out ARIREG m=1 w=2"} [deck]]
    set lines [split [tran_bench::compose $text $cases h n 5n {} {} {arireg arireg_rtl}] \n]
    lsearch -inline -glob $lines X*
} -result {Xdut in out arireg_rtl m=1 w=2}

test compose-swap-missing {a swap that matches no instance is refused} -body {
    tran_bench::compose [deck] $cases h n 5n {} {} {arireg arireg_rtl}
} -returnCodes error -result {deck has no instance of arireg to swap}

test main-swap {the swap reaches every attempt} -body {
    run_main_with {--swap arireg=arireg_rtl} 4n
} -result {error {deck has no instance of arireg to swap}}

test main-swap-garbled {a swap that is not FROM=TO is refused} -body {
    set code [catch {tran_bench::main {--swap arireg deck.sp}} result]
    list $code $result
} -result {1 {--swap takes FROM=TO, two subcircuit names: arireg}}

test compose-replace {an element takes the given line, another is dropped with its continuation} -body {
    set text [string map {{R1 in out 1k} "Vclk clk_source 0 pulse(0 1.2 50n\n+ 1n 1n 49n 100n)\nRclk clk_source clk 100\nR1 in out 1k"} [deck]]
    set lines [split [tran_bench::compose $text $cases h n 5n {} {} {} {vclk {Aclk [clk] sequencer_clock} rclk {}}] \n]
    list [lsearch -all -inline -regexp $lines {^(A|V|R|\+)}] [lsearch -all -inline -glob $lines *clk_source*]
} -result {{{V1 in 0 pwl(0 0 1u 0 1.001u 1)} {Aclk [clk] sequencer_clock} {R1 in out 1k}} {}}

test compose-replace-missing {a replacement that matches no element is refused} -body {
    tran_bench::compose [deck] $cases h n 5n {} {} {} {vclk {Aclk [clk] sequencer_clock}}
} -returnCodes error -result {deck has no element vclk to replace}

test compose-replace-twice {a name that two elements carry is refused} -body {
    set text [string map {{R1 in out 1k} "R1 in out 1k\nr1 out 0 1k"} [deck]]
    tran_bench::compose $text $cases h n 5n {} {} {} {r1 {}}
} -returnCodes error -result {deck has two elements named r1}

test compose-replace-control {a control line is no element} -body {
    tran_bench::compose [deck] $cases h n 5n {} {} {} {tran {}}
} -returnCodes error -result {deck has no element tran to replace}

test main-replace {the replacement reaches every attempt} -body {
    lassign [run_main_with {--replace {R1=R1 in out 2k}} 10n 4n] code text
    set first [tran_bench::read_file [file join $::last_run attempt1.sp]]
    set second [tran_bench::read_file [file join $::last_run attempt2.sp]]
    list $code [regexp -line {^R1 in out 2k$} $first] [regexp -line {^R1 in out 2k$} $second] \
        [regexp -line {^R1 in out 1k$} $second]
} -result {0 1 1 0}

test main-replace-garbled {a replacement without a name is refused} -body {
    set code [catch {tran_bench::main {--replace {=Aclk [clk] clock} deck.sp}} result]
    list $code $result
} -result {1 {--replace takes NAME=LINE, an element name and one line: =Aclk [clk] clock}}

test main-replace-missing {--replace without a value is refused} -body {
    set code [catch {tran_bench::main {--replace}} result]
    list $code $result
} -result {1 {--replace needs a value}}

test main-options {every attempt carries the options} -body {
    lassign [run_main_with {--options vntol=5e-5} 10n 4n] code text
    set first [tran_bench::read_file [file join $::last_run attempt1.sp]]
    set second [tran_bench::read_file [file join $::last_run attempt2.sp]]
    list $code [regexp -line {^\.option vntol=5e-5$} $first] [regexp -line {^\.option vntol=5e-5$} $second]
} -result {0 1 1}

test main-options-missing {--options without a value is refused} -body {
    set code [catch {tran_bench::main {--options}} result]
    list $code $result
} -result {1 {--options needs a value}}

test main-method {the method of an attempt is reported with it} -body {
    lassign [run_main 10n 4n:gear] code text
    list $code [regexp {attempt 2, maximum step 4n, gear: ok} $text] [regexp {tran_attempts = 2} $text]
} -result {0 1 1}

test main-unknown-method {an unknown method is refused} -body {
    run_main 4n:euler
} -result {error {unknown integration method in 4n:euler}}

test classify-ok {a clean run} -body {
    tran_bench::classify 0 "vout = 1.2\n"
} -result ok

test classify-stopped {timestep too small, even with the errors that follow it} -body {
    tran_bench::classify 1 "doAnalyses: TRAN:  Timestep too small; time = 1e-6\nerror: the wave never reaches its level\n"
} -result stopped

test classify-reversal {Icarus running ahead of ngspice is worth another attempt} -body {
    tran_bench::classify 0 "Error: time reversal (1.0050499e-05->1.005037684e-05) in Icarus Shim VPI!\nvout = 1.2\n"
} -result stopped

test classify-error {an error line fails the run} -body {
    tran_bench::classify 0 "Error: unknown subckt\n"
} -result failed

test classify-no-image {a missing Icarus image fails the run that ngspice ends normally} -body {
    tran_bench::classify 0 "/work/build/seq.vvp: Unable to open input file.\nvout = 1.2\n"
} -result failed

test classify-no-clock {a clock file that d_source cannot read fails the run} -body {
    tran_bench::classify 0 "\n***ERROR***\nD_SOURCE: source.in file was not read successfully. \nvout = 1.2\n"
} -result failed

test classify-status {a non-zero exit without a message fails the run} -body {
    tran_bench::classify 1 "vout = 1.2\n"
} -result failed

test figures-lines {only name = number lines are figures} -body {
    tran_bench::figures "a = 1\nb         =  2 at= 3\nc = text\nd = -4e-06\n"
} -result {{a = 1} {d = -4e-06}}

test main-retry {two stops, then the figures of the third attempt} -body {
    lassign [run_main 10n 7n 4n] code text
    list $code [regexp {vout_error_pct = 0.08\niq_ua = 54.6\ntran_attempts = 3\n$} $text] \
        [regexp -all {: stopped} $text]
} -result {0 1 2}

test main-exhausted {stops in every attempt fail the bench} -body {
    lassign [run_main 10n 7n] code text
    list $code [regexp {error: ngspice stopped early in all 2 attempts} $text] [regexp {tran_attempts} $text]
} -result {1 1 0}

test main-error {an error ends the bench without another attempt} -body {
    lassign [run_main 3n 4n] code text
    list $code [regexp {attempt 1, maximum step 3n: failed} $text] [regexp {attempt 2} $text]
} -result {1 1 0}

test main-outside-signoff {the bench refuses to run without signoff's files} -body {
    set saved [array get ::env]
    array unset ::env SIGNOFF_*
    set code [catch {tran_bench::main [list [file join $cases rc.sp]]} result]
    array set ::env $saved
    list $code $result
} -result {1 {SIGNOFF_DIR is not set; run this bench through signoff}}

cleanupTests
