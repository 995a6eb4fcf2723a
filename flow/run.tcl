namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# a failed check carries its own error code, so that the run reports it
# as one line and any other error keeps its trace
proc flow::fail {message} {
    return -code error -errorcode {FLOW FAIL} $message
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# markers of the detailed-route DRC report, checked against the router's own count
proc flow::route_violations {report metrics_path} {
    set markers [regexp -all -line {^\s*violation type:} [read_text $report]]
    set metrics [read_text $metrics_path]
    if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)\s*[,\}]} $metrics -> counted]} {
        fail "no violation count in 5_2_route.json"
    }
    if {$counted != $markers} {
        fail "the router counted $counted violations and reported $markers"
    }
    return $markers
}

proc flow::check_results {results} {
    foreach netlist {6_final.v 6_final.spef} {
        if {![file isfile [file join $results $netlist]]} {
            fail "missing [file join $results $netlist]"
        }
    }
}

proc flow::sta_script {liberty results check} {
    variable root
    join [list \
        [list read_liberty $liberty] \
        [list read_verilog [file join $results 6_final.v]] \
        [list link_design sequencer] \
        [list read_sdc [file join $root flow constraint.sdc]] \
        {set_propagated_clock [all_clocks]} \
        [list read_spef [file join $results 6_final.spef]] \
        {puts "check_setup begin"} \
        {check_setup -verbose} \
        {puts "check_setup end"} \
        [list report_worst_slack -$check -digits 4] \
        [list report_checks -path_delay $check -digits 4 -fields {slew cap fanout}]] \n
}

# worst slack of one OpenSTA log, where a warning or a setup problem fails
proc flow::slack {sta_log corner check} {
    set text [read_text $sta_log]
    if {[regexp -line {^Warning.*$} $text warning]} {
        fail "$corner corner: $warning"
    }
    if {![regexp {check_setup begin\n(.*)check_setup end} $text -> problems] || [string trim $problems] ne ""} {
        fail "incomplete constraints at the $corner corner, see $sta_log"
    }
    if {![regexp -line "^worst slack $check (-?\[0-9\]+\\.\[0-9\]+)\$" $text -> value]} {
        fail "no worst $check slack at the $corner corner, see $sta_log"
    }
    return $value
}

proc flow::main {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
    }
    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        fail "FLOW_HOME does not name an OpenROAD-flow-scripts flow folder"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set stage [file join ihp-sg13g2 sequencer base]
    set logs [file join $work logs $stage]
    set reports [file join $work reports $stage]
    set results [file join $work results $stage]
    set stdcell_lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]

    # start from nothing, because the make rules of the flow follow files and not settings
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work
    cd $work

    # flow
    set flow_log [file join $work flow.log]
    set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2 finish]
    if {[catch {exec {*}$make >& $flow_log}]} {
        fail "the flow stopped, see $flow_log"
    }

    set markers [route_violations [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.json]]

    # timing, one corner at a time
    check_results $results
    set slack {}
    foreach {corner liberty check} {
        slow sg13g2_stdcell_slow_1p08V_125C.lib max
        fast sg13g2_stdcell_fast_1p32V_m40C.lib min
    } {
        set script [file join $work sta_$corner.tcl]
        set sta_log [file join $work sta_$corner.log]
        set channel [open $script w]
        puts $channel [sta_script [file join $stdcell_lib $liberty] $results $check]
        close $channel
        if {[catch {exec sta -no_init -no_splash -exit $script >& $sta_log}]} {
            fail "OpenSTA stopped at the $corner corner, see $sta_log"
        }
        dict set slack $check [slack $sta_log $corner $check]
    }

    puts "route_violations = $markers"
    puts "setup_slack_ns = [dict get $slack max]"
    puts "hold_slack_ns = [dict get $slack min]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message options]} {
        if {[dict get $options -errorcode] ne {FLOW FAIL}} {
            return -options $options $message
        }
        puts stderr "flow: $message"
        exit 1
    }
}
