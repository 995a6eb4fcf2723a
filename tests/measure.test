package require tcltest
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]

# runs one deck of tests/cases, returns the exit code and the figures it printed
proc run_case {name} {
    set deck [file join $::cases $name.sp]
    set code [catch {exec ngspice -b $deck 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    list $status $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# first-order loop gain of one pole, for the analytic reference
proc three_pole_gain {frequency} {
    set magnitude 1000.0
    set phase 0.0
    foreach pole {1e3 1e6 4e6} {
        set ratio [expr {$frequency / $pole}]
        set magnitude [expr {$magnitude / sqrt(1 + $ratio * $ratio)}]
        set phase [expr {$phase - atan($ratio) * 180 / acos(-1)}]
    }
    list $magnitude $phase
}

# frequency where the reference's magnitude (index 0) or phase (index 1) reaches target
proc three_pole_solve {index target} {
    set low 1e3
    set high 1e8
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [three_pole_gain $middle] $index] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

test settle-rising {rc step settles to 2 % after tau ln 50} -body {
    lassign [run_case settle_rc] status figures
    list $status [near [dict get $figures rising_us] 3.912e-6 0.02e-6]
} -result {0 1}

test settle-falling {a falling step settles in the same time} -body {
    lassign [run_case settle_rc] status figures
    near [dict get $figures falling_us] 3.912e-6 0.02e-6
} -result 1

test first-rise {half level of the rc step after tau ln 2} -body {
    lassign [run_case settle_rc] status figures
    near [dict get $figures half_us] 1.693e-6 0.01e-6
} -result 1

test first-rise-never {a wave that never reaches its level stops the run} -body {
    lassign [run_case first_rise_never] status figures
    list [expr {$status != 0}] [dict exists $figures half_us]
} -result {1 0}

test settle-missing {a missing wave stops the run with no figure} -body {
    lassign [run_case settle_missing] status figures
    list [expr {$status != 0}] [dict exists $figures settle_us]
} -result {1 0}

test window-both-orders {the worst side is picked whichever comes first} -body {
    lassign [run_case window_order] status figures
    list $status [near [dict get $figures peak_first_pct] 2.0 1e-3] [near [dict get $figures dip_first_pct] 2.0 1e-3]
} -result {0 1 1}

test loop-crossing {unity-gain frequency and phase margin of a known loop} -body {
    lassign [run_case loop_three_poles] status figures
    set crossing [three_pole_solve 0 1.0]
    set margin [expr {180 + [lindex [three_pole_gain $crossing] 1]}]
    list $status [near [dict get $figures ugf_hz] $crossing [expr {0.005 * $crossing}]] \
        [near [dict get $figures pm_deg] $margin 0.2]
} -result {0 1 1}

test loop-gain-margin {gain margin at the 180 deg phase lag of a known loop} -body {
    lassign [run_case loop_three_poles] status figures
    set lag [three_pole_solve 1 -180.0]
    set expected [expr {-20 * log10([lindex [three_pole_gain $lag] 0])}]
    near [dict get $figures gain_margin_db] $expected 0.05
} -result 1

test loop-never-crosses {a loop gain that never reaches 0 dB stops the run} -body {
    lassign [run_case loop_never_crosses] status figures
    list [expr {$status != 0}] [dict exists $figures pm_deg]
} -result {1 0}

cleanupTests
