package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases seqbench]
source [file join $root benches seqbench.tcl]

proc log {name} {
    seqbench::read_file [file join $::cases $name]
}

proc save_env {} {
    set ::saved_env [array get ::env]
}

# per name, because the environment stops following ::env once the whole array is unset
proc restore_env {} {
    foreach name [array names ::env] {
        if {![dict exists $::saved_env $name]} {
            unset ::env($name)
        }
    }
    dict for {name value} $::saved_env {
        set ::env($name) $value
    }
}

# a project and a kit with empty sources, in a scratch folder
proc fake_tree {name files} {
    set dir [makeDirectory $name]
    foreach file $files {
        file mkdir [file join $dir [file dirname $file]]
        close [open [file join $dir $file] w]
    }
    return $dir
}
set kit [fake_tree kit {ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v}]
set project [fake_tree project {benches/seqbench/tb.sv benches/seqbench/reset.sv model/arireg_model.sv rtl/sequencer.sv}]

# iverilog and vvp stand-ins on the PATH, where vvp prints FAKE_VVP_LOG and
# each exits with its FAKE_..._STATUS
set fake_bin [makeDirectory fake_bin]
foreach {tool text} {
    iverilog {exit "${FAKE_IVERILOG_STATUS:-0}"}
    vvp {cat "$FAKE_VVP_LOG"; exit "${FAKE_VVP_STATUS:-0}"}
} {
    file attributes [makeFile "#!/bin/sh\n$text\n" $tool $fake_bin] -permissions 0755
}

# runs the bench as signoff does, with the stand-ins, and returns the exit code and the output
proc run_bench {log args} {
    save_env
    set ::env(PATH) "$::fake_bin:$::env(PATH)"
    set ::env(PDK_ROOT) $::kit
    set ::env(SIGNOFF_DIR) [makeDirectory bench[incr ::bench_count]]
    set ::env(FAKE_VVP_LOG) [file join $::cases $log]
    foreach {name value} $args {
        if {$value eq ""} {
            unset ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set code [catch {exec [info nameofexecutable] [file join $::root benches seqbench.tcl] 2>@1} output options]
    restore_env
    if {$code} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code $output
}
set bench_count 0

# the bench's log

test parse-pass {counts of a clean log, info lines kept as notes} -body {
    seqbench::parse [log pass.log]
} -result {failures 0 unknown_outputs 0 notes {{info 2450.00 ns: wake-up: EN_BIAS after 2 clocks}}}

test parse-fail {failures and unknown outputs counted, their lines kept after the info lines} -body {
    set result [seqbench::parse [log fail.log]]
    list [dict get $result failures] [dict get $result unknown_outputs] [lmap line [dict get $result notes] {lindex $line 0}]
} -result {2 1 {info FAIL FAIL UNKNOWN}}

test parse-empty {an empty log fails} -body {
    seqbench::parse ""
} -returnCodes error -result {the bench's log has no failures count}

test parse-blank {a blank line within the log fails} -body {
    seqbench::parse [string map {"info 2450" "\ninfo 2450"} [log pass.log]]
} -returnCodes error -result {unexpected line in the bench's log: }

test parse-timeout {a bench that timed out fails} -body {
    seqbench::parse [log timeout.log]
} -returnCodes error -result {unexpected line in the bench's log: TIMEOUT 2000000.00 ns: BIAS_OK late, VDD_OK high: the bench did not reach its end}

test parse-truncated {a log cut off before its counts fails} -body {
    seqbench::parse [log truncated.log]
} -returnCodes error -result {the bench's log has no failures count}

test parse-no-unknown-count {a log without the count of unknown outputs fails} -body {
    seqbench::parse [string map {"unknown_outputs = 0\n" ""} [log pass.log]]
} -returnCodes error -result {the bench's log has no unknown_outputs count}

test parse-cut-count {a count line cut short fails} -body {
    seqbench::parse [string map {"unknown_outputs = 0\n" "unknown_outputs ="} [log pass.log]]
} -returnCodes error -result {unexpected line in the bench's log: unknown_outputs =}

test parse-word-count {a count that is not a number fails} -body {
    seqbench::parse [string map {"failures = 0" "failures = none"} [log pass.log]]
} -returnCodes error -result {unexpected line in the bench's log: failures = none}

test parse-negative-count {a negative count fails} -body {
    seqbench::parse [string map {"failures = 0" "failures = -1"} [log pass.log]]
} -returnCodes error -result {unexpected line in the bench's log: failures = -1}

test parse-mismatch {a count below the FAIL lines fails} -body {
    seqbench::parse [log mismatch.log]
} -returnCodes error -result {failures = 0 but the log holds 1 such lines}

test parse-mismatch-high {a count above the FAIL lines fails} -body {
    seqbench::parse [string map {"failures = 2" "failures = 3"} [log fail.log]]
} -returnCodes error -result {failures = 3 but the log holds 2 such lines}

test parse-unknown-mismatch {a count of unknown outputs that disagrees with the UNKNOWN lines fails} -body {
    seqbench::parse [string map {"unknown_outputs = 1" "unknown_outputs = 0"} [log fail.log]]
} -returnCodes error -result {unknown_outputs = 0 but the log holds 1 such lines}

test parse-twice {a count printed twice fails} -body {
    seqbench::parse "[log pass.log]failures = 0\n"
} -returnCodes error -result {failures is printed twice}

test parse-garbled {a check line without its time fails} -body {
    seqbench::parse "ok ns: reset: every output low\n[log pass.log]"
} -returnCodes error -result {unexpected line in the bench's log: ok ns: reset: every output low}

test parse-simulator {a line of the simulator's own fails} -body {
    seqbench::parse "[log pass.log]tb.sv:452: \$finish called at 5300000 (1ps)\n"
} -returnCodes error -result {unexpected line in the bench's log: tb.sv:452: $finish called at 5300000 (1ps)}

test parse-counts-only {a log with the counts and no check fails} -body {
    seqbench::parse [log counts_only.log]
} -returnCodes error -match glob -result *

test parse-bench-lines {every line the testbench prints is read, apart from its time-out} -body {
    set text [seqbench::read_file [file join $root benches seqbench tb.sv]]
    set formats [regexp -all -inline {\$(?:display|write|strobe|monitor|info|warning|error|fatal)\s*\(\s*"([^"]*)"} $text]
    set samples {}
    foreach {call format} $formats {
        lappend samples [string map {%0.2f 12.50 %0d 1 %s x %b 1} $format]
    }
    set timeout [lsearch -all -inline $samples TIMEOUT*]
    set others [lsearch -all -inline -not $samples TIMEOUT*]
    set result [seqbench::parse [join $others \n]]
    list [llength $samples] [llength $timeout] [lsearch -all -inline $samples *%*] \
        [dict get $result failures] [dict get $result unknown_outputs] \
        [catch {seqbench::parse [join [concat $timeout $others] \n]}]
} -result {7 1 {} 1 1 1}

# commands

test run-log {the log of a clean run is returned} -body {
    set script [makeFile {puts "ok 1.00 ns: reset: output"; flush stdout; puts stderr "note on stderr"} clean.tcl]
    seqbench::run vvp [file join [makeDirectory runs] clean.log] [info nameofexecutable] $script
} -result "ok 1.00 ns: reset: output\nnote on stderr\n"

test run-status {a non-zero exit fails and names the log} -body {
    set script [makeFile {puts "sequencer.sv:12: syntax error"; exit 2} broken.tcl]
    seqbench::run iverilog [file join [makeDirectory runs] compile.log] [info nameofexecutable] $script
} -returnCodes error -result {iverilog failed, see compile.log: child process exited abnormally}

test run-missing {a missing program fails} -body {
    seqbench::run vvp [file join [makeDirectory runs] missing.log] no_such_simulator
} -returnCodes error -match glob -result {vvp failed, see missing.log: couldn't execute "no_such_simulator"*}

# sources

test sources-order {benches in name order, then the model, the sequencer and the cells} -setup {
    save_env
    set ::env(PDK_ROOT) $kit
    set seqbench::root $project
} -body {
    lmap file [seqbench::sources] {
        string range $file [string length [file dirname $project]] end
    }
} -cleanup {
    set seqbench::root $root
    restore_env
} -result {/project/benches/seqbench/reset.sv /project/benches/seqbench/tb.sv /project/model/arireg_model.sv /project/rtl/sequencer.sv /kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v /kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v}

test sources-no-kit {PDK_ROOT unset fails} -setup {
    save_env
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    seqbench::sources
} -cleanup {
    restore_env
} -returnCodes error -result {PDK_ROOT is not set}

test sources-no-cells {a kit without the cell models fails} -setup {
    save_env
    set ::env(PDK_ROOT) [makeDirectory empty_kit]
    set seqbench::root $project
} -body {
    seqbench::sources
} -cleanup {
    set seqbench::root $root
    restore_env
} -returnCodes error -match glob -result {missing source *empty_kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v}

test sources-no-rtl {a missing sequencer fails} -setup {
    save_env
    set ::env(PDK_ROOT) $kit
    set seqbench::root [fake_tree no_rtl {benches/seqbench/tb.sv model/arireg_model.sv}]
} -body {
    seqbench::sources
} -cleanup {
    set seqbench::root $root
    restore_env
} -returnCodes error -match glob -result {missing source *no_rtl/rtl/sequencer.sv}

test sources-no-bench {a project without bench sources fails} -setup {
    save_env
    set ::env(PDK_ROOT) $kit
    set seqbench::root [fake_tree no_bench {model/arireg_model.sv rtl/sequencer.sv}]
} -body {
    seqbench::sources
} -cleanup {
    set seqbench::root $root
    restore_env
} -returnCodes error -match glob -result {no bench sources in *no_bench/benches/seqbench}

# the command, with stand-ins for iverilog and vvp

test bench-pass {a clean log gives its notes and counts, and exit 0} -body {
    run_bench pass.log
} -result {0 {note: info 2450.00 ns: wake-up: EN_BIAS after 2 clocks
failures = 0
unknown_outputs = 0}}

test bench-failures {failures are printed as a figure, not as an exit code} -body {
    lassign [run_bench fail.log] code output
    list $code [lrange [split $output \n] end-1 end]
} -result {0 {{failures = 2} {unknown_outputs = 1}}}

test bench-timeout {a bench that timed out exits 1} -body {
    run_bench timeout.log
} -result {1 {error: unexpected line in the bench's log: TIMEOUT 2000000.00 ns: BIAS_OK late, VDD_OK high: the bench did not reach its end}}

test bench-vvp-status {a simulator that exits non-zero exits 1} -body {
    run_bench pass.log FAKE_VVP_STATUS 1
} -result {1 {error: vvp failed, see seqbench.log: child process exited abnormally}}

test bench-compile {a compile error exits 1} -body {
    run_bench pass.log FAKE_IVERILOG_STATUS 1
} -result {1 {error: iverilog failed, see compile.log: child process exited abnormally}}

test bench-empty {an empty log exits 1} -body {
    run_bench /dev/null
} -result {1 {error: the bench's log has no failures count}}

test bench-outside {a run outside signoff exits 1} -body {
    run_bench pass.log SIGNOFF_DIR {}
} -result {1 {error: SIGNOFF_DIR is not set; run this bench through signoff}}

cleanupTests
