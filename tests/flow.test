package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases flow]
source [file join $root flow run.tcl]

proc case {name} {
    file join $::cases $name
}

proc text_file {name text} {
    makeFile $text $name [makeDirectory files]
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

# make and OpenSTA stand-ins on the PATH. make leaves FAKE_REPORT, FAKE_METRICS
# and empty final netlists (no SPEF when FAKE_NO_SPEF is set) where the flow
# would, and sta prints FAKE_STA_SLOW or FAKE_STA_FAST for the corner of its script.
set fake_bin [makeDirectory fake_bin]
foreach {tool text} {
    make {stage=ihp-sg13g2/sequencer/base
mkdir -p logs/$stage reports/$stage results/$stage
cp "$FAKE_REPORT" reports/$stage/5_route_drc.rpt
cp "$FAKE_METRICS" logs/$stage/5_2_route.json
touch results/$stage/6_final.v
[ -n "$FAKE_NO_SPEF" ] || touch results/$stage/6_final.spef
exit "${FAKE_MAKE_STATUS:-0}"}
    sta {case "$4" in
    *sta_slow.tcl) cat "$FAKE_STA_SLOW" ;;
    *sta_fast.tcl) cat "$FAKE_STA_FAST" ;;
esac
exit "${FAKE_STA_STATUS:-0}"}
} {
    file attributes [makeFile "#!/bin/sh\n$text\n" $tool $fake_bin] -permissions 0755
}
set flow_home [makeDirectory flow_home]
makeFile "" Makefile $flow_home
set empty_report [text_file clean.rpt ""]

# runs the flow command as signoff does, with the stand-ins and a clean routing
# and timing unless NAME VALUE pairs say otherwise (an empty value unsets), and
# returns the exit code, the output and the work folder
proc run_flow {args} {
    save_env
    set work [makeDirectory work[incr ::work_count]]
    array set ::env [list PATH "$::fake_bin:$::env(PATH)" FLOW_HOME $::flow_home PDK_ROOT /kit \
        SIGNOFF_DIR $work FAKE_REPORT $::empty_report FAKE_METRICS [case metrics_clean.json] \
        FAKE_STA_SLOW [case sta_slow.log] FAKE_STA_FAST [case sta_fast.log]]
    foreach {name value} $args {
        if {$value eq ""} {
            unset ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set code [catch {exec [info nameofexecutable] [file join $::root flow run.tcl] 2>@1} output options]
    restore_env
    if {$code} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code $output $work
}
set work_count 0

# routing violations

test route-clean {an empty report and a count of 0} -body {
    flow::route_violations $empty_report [case metrics_clean.json]
} -result 0

test route-two {two markers and a count of 2} -body {
    flow::route_violations [case route_two.rpt] [case metrics_two.json]
} -result 2

test route-more-reported {a report with markers the router did not count fails} -body {
    flow::route_violations [case route_two.rpt] [case metrics_clean.json]
} -returnCodes error -result {the router counted 0 violations and reported 2}

test route-empty-report {an empty report where the router counted violations fails} -body {
    flow::route_violations $empty_report [case metrics_two.json]
} -returnCodes error -result {the router counted 2 violations and reported 0}

test route-truncated-report {a report cut after its first violation fails} -body {
    set text [join [lrange [split [flow::read_text [case route_two.rpt]] \n] 0 2] \n]
    flow::route_violations [text_file cut.rpt $text] [case metrics_two.json]
} -returnCodes error -result {the router counted 2 violations and reported 1}

test route-garbled-marker {a garbled marker line fails on the count} -body {
    set text [string map {"violation type: Short" "violation typ"} [flow::read_text [case route_two.rpt]]]
    flow::route_violations [text_file garbled.rpt $text] [case metrics_two.json]
} -returnCodes error -result {the router counted 2 violations and reported 1}

test route-iterations-only {the counts of the router's iterations alone fail} -body {
    flow::route_violations $empty_report [case metrics_iter_only.json]
} -returnCodes error -result {no violation count in 5_2_route.json}

test route-truncated-metrics {metrics cut right after the count fail} -body {
    flow::route_violations $empty_report [case metrics_truncated.json]
} -returnCodes error -result {no violation count in 5_2_route.json}

test route-empty-metrics {empty metrics fail} -body {
    flow::route_violations $empty_report [text_file empty.json ""]
} -returnCodes error -result {no violation count in 5_2_route.json}

test route-word-count {a count that is not a number fails} -body {
    flow::route_violations $empty_report [text_file word.json "{\n\t\"detailedroute__route__drc_errors\": \"ERR\",\n}"]
} -returnCodes error -result {no violation count in 5_2_route.json}

test route-negative-count {a negative count fails} -body {
    flow::route_violations $empty_report [text_file negative.json "{\n\t\"detailedroute__route__drc_errors\": -1\n}"]
} -returnCodes error -result {no violation count in 5_2_route.json}

test route-missing-report {a missing report fails} -body {
    flow::route_violations [case none.rpt] [case metrics_clean.json]
} -returnCodes error -match glob -result {missing */tests/cases/flow/none.rpt}

test route-missing-metrics {missing metrics fail} -body {
    flow::route_violations $empty_report [case none.json]
} -returnCodes error -match glob -result {missing */tests/cases/flow/none.json}

test route-error-code {a failed check carries the code that the run reports as one line} -body {
    catch {flow::route_violations $empty_report [case none.json]} message options
    dict get $options -errorcode
} -result {FLOW FAIL}

# final netlists

test results-present {both netlists present} -body {
    set dir [makeDirectory results_full]
    makeFile "" 6_final.v $dir
    makeFile "" 6_final.spef $dir
    flow::check_results $dir
} -result {}

test results-no-spef {a missing SPEF fails} -body {
    set dir [makeDirectory results_no_spef]
    makeFile "" 6_final.v $dir
    flow::check_results $dir
} -returnCodes error -match glob -result {missing *results_no_spef/6_final.spef}

test results-none {a missing netlist fails before the SPEF} -body {
    flow::check_results [makeDirectory results_none]
} -returnCodes error -match glob -result {missing *results_none/6_final.v}

# OpenSTA

test sta-script {the script reads the corner's Liberty and the final netlists, then reports one check} -body {
    split [flow::sta_script /kit/slow.lib /work/results max] \n
} -result [list {read_liberty /kit/slow.lib} {read_verilog /work/results/6_final.v} {link_design sequencer} \
    "read_sdc [file join $root flow constraint.sdc]" {set_propagated_clock [all_clocks]} \
    {read_spef /work/results/6_final.spef} {puts "check_setup begin"} {check_setup -verbose} \
    {puts "check_setup end"} {report_worst_slack -max -digits 4} \
    {report_checks -path_delay max -digits 4 -fields {slew cap fanout}}]

test slack-setup {worst setup slack of the slow corner} -body {
    flow::slack [case sta_slow.log] slow max
} -result 78.3906

test slack-hold {worst hold slack of the fast corner} -body {
    flow::slack [case sta_fast.log] fast min
} -result 0.1227

test slack-negative {a negative slack is returned as it is} -body {
    flow::slack [text_file negative.log "check_setup begin\ncheck_setup end\nworst slack max -0.5312\n"] slow max
} -result -0.5312

test slack-warning {a warning fails} -body {
    flow::slack [case sta_warning.log] fast min
} -returnCodes error -result {fast corner: Warning 1645: /work/build/flow/results/ihp-sg13g2/sequencer/base/6_final.spef line 667, no name map entry for 99999.}

test slack-unconstrained {unconstrained outputs fail} -body {
    flow::slack [case sta_unconstrained.log] slow max
} -returnCodes error -result {slow corner: Warning: There are 5 output ports missing set_output_delay.}

test slack-setup-problem {any other report of check_setup fails} -body {
    set log [text_file problem.log "check_setup begin\nThere are 2 unclocked register/latch pins.\n  timer\[0\]\$_DFF_PN0_/CLK\ncheck_setup end\nworst slack max 78.3906\n"]
    flow::slack $log slow max
} -returnCodes error -match glob -result {incomplete constraints at the slow corner, see *problem.log}

test slack-truncated-setup {a log cut inside check_setup fails} -body {
    flow::slack [text_file cut_setup.log "check_setup begin\n"] slow max
} -returnCodes error -match glob -result {incomplete constraints at the slow corner, see *cut_setup.log}

test slack-empty {an empty log fails} -body {
    flow::slack [text_file empty.log ""] fast min
} -returnCodes error -match glob -result {incomplete constraints at the fast corner, see *empty.log}

test slack-no-slack {a log cut before the worst slack fails} -body {
    flow::slack [text_file cut_slack.log "check_setup begin\ncheck_setup end\n"] slow max
} -returnCodes error -match glob -result {no worst max slack at the slow corner, see *cut_slack.log}

test slack-truncated-value {a slack cut short fails} -body {
    flow::slack [text_file cut_value.log "check_setup begin\ncheck_setup end\nworst slack max 78."] slow max
} -returnCodes error -match glob -result {no worst max slack at the slow corner, see *cut_value.log}

test slack-infinite {an infinite slack, as of a design without paths, fails} -body {
    flow::slack [text_file inf.log "check_setup begin\ncheck_setup end\nworst slack max INF\n"] slow max
} -returnCodes error -match glob -result {no worst max slack at the slow corner, see *inf.log}

test slack-other-check {a log of the other check fails} -body {
    flow::slack [case sta_slow.log] fast min
} -returnCodes error -match glob -result {no worst min slack at the fast corner, see */tests/cases/flow/sta_slow.log}

test slack-missing {a missing log fails} -body {
    flow::slack [case none.log] slow max
} -returnCodes error -match glob -result {missing */tests/cases/flow/none.log}

# the command, with stand-ins for make and OpenSTA

test flow-clean {a clean run prints its three figures and exits 0} -body {
    lrange [run_flow] 0 1
} -result {0 {route_violations = 0
setup_slack_ns = 78.3906
hold_slack_ns = 0.1227}}

test flow-scripts {each corner's script is written in the work folder with its own Liberty} -body {
    set work [lindex [run_flow] 2]
    list [lindex [split [flow::read_text [file join $work sta_slow.tcl]] \n] 0] \
        [lindex [split [flow::read_text [file join $work sta_fast.tcl]] \n] 0]
} -result {{read_liberty /kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib} {read_liberty /kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib}}

test flow-violations {violations that agree with the count are a figure, not an exit code} -body {
    lindex [split [lindex [run_flow FAKE_REPORT [case route_two.rpt] FAKE_METRICS [case metrics_two.json]] 1] \n] 0
} -result {route_violations = 2}

test flow-stopped {a flow that stops exits 1} -body {
    lassign [run_flow FAKE_MAKE_STATUS 2] code output work
    list $code [expr {$output eq "flow: the flow stopped, see [file join $work flow.log]"}]
} -result {1 1}

test flow-disagree {a report that disagrees with the metrics exits 1} -body {
    lrange [run_flow FAKE_REPORT [case route_two.rpt]] 0 1
} -result {1 {flow: the router counted 0 violations and reported 2}}

test flow-no-spef {a missing SPEF exits 1} -body {
    lassign [run_flow FAKE_NO_SPEF 1] code output work
    list $code [expr {$output eq "flow: missing [file join $work results ihp-sg13g2 sequencer base 6_final.spef]"}]
} -result {1 1}

test flow-sta-stopped {OpenSTA that exits non-zero exits 1} -body {
    lassign [run_flow FAKE_STA_STATUS 1] code output work
    list $code [expr {$output eq "flow: OpenSTA stopped at the slow corner, see [file join $work sta_slow.log]"}]
} -result {1 1}

test flow-hold-warning {a warning at the fast corner exits 1} -body {
    lrange [run_flow FAKE_STA_FAST [case sta_warning.log]] 0 1
} -result {1 {flow: fast corner: Warning 1645: /work/build/flow/results/ihp-sg13g2/sequencer/base/6_final.spef line 667, no name map entry for 99999.}}

test flow-no-home {a missing flow folder exits 1} -body {
    lrange [run_flow FLOW_HOME ""] 0 1
} -result {1 {flow: FLOW_HOME does not name an OpenROAD-flow-scripts flow folder}}

test flow-no-kit {PDK_ROOT unset exits 1} -body {
    lrange [run_flow PDK_ROOT ""] 0 1
} -result {1 {flow: PDK_ROOT is not set}}

test flow-crash {an error outside the checks exits 1 with its trace} -body {
    lassign [run_flow SIGNOFF_DIR [makeFile "" not_a_folder]] code output
    list $code [string match "error deleting *not a directory\n*while executing*" $output]
} -result {1 1}

cleanupTests
