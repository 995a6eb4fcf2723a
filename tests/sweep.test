package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sweep]
source [file join $root scripts sweep.tcl]

proc job {name bench corner {at {}}} {
    dict create name $name config sweeps/crossings.toml bench $bench corner $corner at $at
}

# runs the driver as the Makefile does, with the fake signoff, in a scratch folder;
# returns the exit code, the output and the page
proc run_driver {jobfile args} {
    set dir [makeDirectory driver[incr ::driver_count]]
    set page [file join $dir page.rst]
    set saved [array get ::env]
    set ::env(SWEEP_SIGNOFF) [list [info nameofexecutable] [file join $::cases fake_signoff.tcl]]
    set code [catch {exec [info nameofexecutable] [file join $::root scripts sweep.tcl] {*}$args \
        --doc $page --work [file join $dir work] [file join $::cases $jobfile] 2>@1} output options]
    array unset ::env
    array set ::env $saved
    if {$code} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set text [expr {[file exists $page] ? [sweep::read_file $page] : ""}]
    set ::last_work [file join $dir work]
    list $code $output $text
}
set driver_count 0

test parse-good {comments and blank lines are skipped, the load is optional} -body {
    sweep::parse_jobs [file join $cases good.jobs]
} -result {{name bias_tt config signoff/arireg.toml bench bias corner tt at {}} {name dcload_5ma_fast_hot config sweeps/crossings.toml bench dcload corner fast_hot at iload=0.005}}

test parse-garbled {a line with a field missing fails, with its number} -body {
    sweep::parse_jobs [file join $cases garbled.jobs]
} -returnCodes error -match glob -result {*garbled.jobs:2: expected NAME CONFIG BENCH CORNER ?NAME=VALUE?, found: dcload_5ma signoff/arireg.toml dcload}

test parse-twice {a name used twice fails} -body {
    sweep::parse_jobs [file join $cases twice.jobs]
} -returnCodes error -match glob -result {*twice.jobs:2: job bias_tt is listed twice}

test parse-empty {a file with no job fails} -body {
    sweep::parse_jobs [file join $cases empty.jobs]
} -returnCodes error -match glob -result {no jobs in *empty.jobs}

test parse-missing {a missing job file fails} -body {
    sweep::parse_jobs [file join $cases none.jobs]
} -returnCodes error -match glob -result {no job file *none.jobs}

test parse-project {the project's job files parse, and their corners are in the configuration} -body {
    set crossings [sweep::parse_jobs [file join $root sweeps crossings.jobs]]
    set ramps [sweep::parse_jobs [file join $root sweeps slowramp.jobs]]
    set config [sweep::read_file [file join $root sweeps crossings.toml]]
    set corners {}
    foreach job $crossings {
        dict set corners [dict get $job corner] [regexp "\nname = \"[dict get $job corner]\"\n" $config]
    }
    list [llength $crossings] [llength $ramps] $corners
} -result {40 3 {ss_hot_low 1 ff_cold_high 1 ff_hot_low 1 ss_bcs 1 ff_wcs 1}}

test arguments {every job runs on one core without mismatch samples, in its own folder} -body {
    list [sweep::arguments [job bias_tt bias tt] build/sweeps] \
        [sweep::arguments [job loop_5ma loop ff_wcs iload=0.005] /tmp/work]
} -result {{sim sweeps/crossings.toml bias --corner tt -j 1 --samples 0 --out build/sweeps/bias_tt} {sim sweeps/crossings.toml loop --corner ff_wcs --at iload=0.005 -j 1 --samples 0 --out /tmp/work/loop_5ma}}

test where {corner and load from the run folder's name} -body {
    list [sweep::where tt] [sweep::where tt_iload_0.005] [sweep::where slow_cold_iload_0] [sweep::where ss_hot_low]
} -result {{tt {}} {tt iload=0.005} {slow_cold iload=0} {ss_hot_low {}}}

test collect-runs {figures land in their own run, in order} -body {
    set found {}
    foreach run [sweep::collect [file join $cases runs spec]] {
        lappend found [list [dict get $run bench] [dict get $run corner] [dict get $run at] [dict get $run figures]]
    }
    set found
} -result {{bias tt {} {start_us 0.300152 ibias_ua 1.00267 start_us 0}} {dcload slow_cold iload=0.005 {vout 1.199 load_reg_mv 1.88}} {top tt iload=0.005 {wake_us 5.34413 iq_ua 5053.67 tran_attempts 2}}}

test collect-command-log {a command bench is read from command.log alone} -body {
    dict get [lindex [sweep::collect [file join $cases runs spec]] end] log
} -result top/tt_iload_0.005/command.log

test collect-missing {a missing spec folder fails} -body {
    sweep::collect [file join $cases none spec]
} -returnCodes error -match glob -result {no folder *none/spec}

test outcome-ok {a clean exit with figures in every log} -body {
    set result [sweep::outcome 0 "bias tt: start_us=0.3\nrow bias_startup, met on the schematic: 0.3 us\n" [file join $cases runs spec]]
    list [dict get $result state] [dict get $result rows] [llength [dict get $result runs]]
} -result {ok {{row bias_startup, met on the schematic: 0.3 us}} 3}

test outcome-no-figure {a log without figures fails the job and shows the log's end} -body {
    set result [sweep::outcome 0 "row phase_margin, not measured\n" [file join $cases quiet spec]]
    list [dict get $result state] [dict get $result reason] [lindex [dict get $result tail] end]
} -result {failed {loop/fast_hot_iload_0/run.log has no figure} {no simulations run!}}

test outcome-missed {status 1 with a missed row and figures everywhere is a missed row, not a failed run} -body {
    set result [sweep::outcome 1 "bias tt: start_us=0.3\nrow probe, missed on the schematic: 0.3 us\n" [file join $cases runs spec]]
    list [dict get $result state] [dict get $result reason] [llength [dict get $result runs]]
} -result {missed {} 3}

test outcome-status {a non-zero exit without a missed row fails the job, figures and rows are kept} -body {
    set result [sweep::outcome 1 "bias tt: start_us=0.3\nrow probe, met on the schematic: 0.3 us\n" [file join $cases runs spec]]
    list [dict get $result state] [dict get $result reason] [dict get $result tail] [llength [dict get $result runs]]
} -result {failed {signoff sim exited with status 1} {{bias tt: start_us=0.3} {row probe, met on the schematic: 0.3 us}} 3}

test outcome-status-two {status 2 fails the job even with a missed row} -body {
    set result [sweep::outcome 2 "row probe, missed on the schematic: 0.3 us\n" [file join $cases runs spec]]
    dict get $result state
} -result failed

test outcome-missed-no-figure {a missed row does not excuse a log without figures} -body {
    set result [sweep::outcome 1 "row phase_margin, missed on the schematic: 40 deg\n" [file join $cases quiet spec]]
    dict get $result state
} -result failed

test outcome-no-folder {a clean exit that leaves no spec folder fails} -body {
    set result [sweep::outcome 0 "done\n" [file join $cases none spec]]
    list [dict get $result state] [dict get $result reason]
} -match glob -result {failed {signoff sim left no folder *none/spec}}

test outcome-tail {only the last lines of a long output are kept} -body {
    set output {}
    for {set line 1} {$line <= 50} {incr line} {
        append output "line $line\n"
    }
    set tail [dict get [sweep::outcome 2 $output [file join $cases none spec]] tail]
    list [llength $tail] [lindex $tail 0] [lindex $tail end]
} -result {20 {line 31} {line 50}}

test document {figures are in a table, a failed job says so with its output} -body {
    set jobs [list [job bias_tt bias tt] [job loop_0ma loop fast_hot iload=0]]
    set results [dict create \
        bias_tt [sweep::outcome 0 "row bias_startup, met on the schematic: 0.3 us\n" [file join $cases runs spec]] \
        loop_0ma [sweep::outcome 0 "row phase_margin, not measured\n" [file join $cases quiet spec]]]
    set page [sweep::document "Corner crossings" "tclsh scripts/sweep.tcl x.jobs" $jobs $results build/sweeps]
    list [string match "Corner crossings\n================\n\nThis page is generated by ``tclsh scripts/sweep.tcl x.jobs``*" $page] \
        [regexp -line {^dcload +slow_cold +iload=0.005 +load_reg_mv +1.88$} $page] \
        [regexp -line {^bias_tt +bias +tt +ok$} $page] \
        [regexp -line {^loop_0ma +loop +fast_hot +iload=0 +failed$} $page] \
        [regexp {This job failed because loop/fast_hot_iload_0/run.log has no figure.[^:]*:\n\n::\n\n   Error: unknown subckt: xdut\n} $page] \
        [regexp {\n   signoff sim sweeps/crossings.toml loop --corner fast_hot --at iload=0 -j 1 --samples 0 --out build/sweeps/loop_0ma\n} $page] \
        [regexp {\n   row bias_startup, met on the schematic: 0.3 us\n} $page]
} -result {1 1 1 1 1 1 1}

test table {columns are as wide as their widest cell} -body {
    sweep::table {Figure Value} {{start_us 0.3} {ibias_ua 1.00267}}
} -result "========  =======\nFigure    Value\n========  =======\nstart_us  0.3\nibias_ua  1.00267\n========  ======="

test shell-line {words with spaces or quotes are quoted} -body {
    sweep::shell_line {tclsh scripts/sweep.tcl --title {Corner crossings} --doc doc/x.rst {say "hi"}}
} -result {tclsh scripts/sweep.tcl --title "Corner crossings" --doc doc/x.rst "say \"hi\""}

test main-usage {a call without a page is refused} -body {
    sweep::main [list [file join $cases good.jobs]]
} -returnCodes error -match glob -result {usage: *}

test main-jobs {the number of jobs at once must be positive} -body {
    sweep::main [list --jobs 0 --doc x.rst [file join $cases good.jobs]]
} -returnCodes error -result {--jobs needs a positive number, found 0}

test main-garbled {a garbled job file stops the driver before any job runs} -body {
    lassign [run_driver garbled.jobs --jobs 2] code output text
    list $code [string match "error: *garbled.jobs:2: expected*" $output] [file exists $last_work] $text
} -result {1 1 0 {}}

test driver {one job passes and one fails, the page lists both and the exit code is 1} -body {
    lassign [run_driver two.jobs --jobs 2 --title "Two jobs"] code output text
    list $code \
        [regexp -line {^working: ok, 2 figures$} $output] \
        [regexp -line {^failing: failed, signoff sim exited with status 1$} $output] \
        [regexp -line {^working +bias +tt +ok$} $text] \
        [regexp -line {^failing +broken +slow_cold +iload=0.005 +failed$} $text] \
        [regexp -line {^bias +tt +start_us +0.31$} $text] \
        [regexp -line {^   row bias_startup, met on the schematic: 0.31 us \(at most 2\) at tt$} $text] \
        [regexp -line {^   row probe_broken, not measured: 1 of 1 runs gave no value: at slow_cold iload=0.005$} $text] \
        [regexp {This job failed because signoff sim exited with status 1} $text] \
        [file isfile [file join $last_work failing spec broken slow_cold_iload_0.005 run.log]]
} -result {1 1 1 1 1 1 1 1 1 1}

test driver-no-figure {a job that exits cleanly without figures fails the driver} -body {
    set jobfile [makeFile "quiet fake.toml silent tt\n" silent.jobs]
    lassign [run_driver $jobfile] code output text
    list $code [regexp {This job failed because silent/tt/run.log has no figure} $text] \
        [regexp {\n   no simulations run!\n} $text]
} -result {1 1 1}

test driver-limit-one {with one job at a time no fake run overlaps another} -body {
    lassign [run_driver overlap.jobs --jobs 1] code output text
    list $code [regexp -all -line {^slow +tt +overlap +1$} $text]
} -result {0 3}

test driver-limit-two {with two jobs at a time two fake runs overlap, never three} -body {
    lassign [run_driver overlap.jobs --jobs 2] code output text
    list $code [regexp -all -line {^slow +tt +overlap +2$} $text] [regexp -all -line {^slow +tt +overlap +3$} $text]
} -match glob -result {0 [23] 0}

cleanupTests
