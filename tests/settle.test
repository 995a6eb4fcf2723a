package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases settle]
source [file join $root scripts settle.tcl]

set tau 1e-6
set settle_2pct [expr {$tau * log(50)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# first-order step from start to final at step_time, sampled every dt to end
proc rc_step {start final step_time end {dt 5e-9}} {
    set times {}
    set values {}
    set count [expr {int(round($end / $dt))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $dt}]
        set value $start
        if {$time > $step_time} {
            set value [expr {$final + ($start - $final) * exp(-($time - $step_time) / $::tau)}]
        }
        lappend times $time
        lappend values $value
    }
    list $times $values
}

# runs tests/cases/settle/rc.sp in a scratch folder, returns the folder
proc run_deck {} {
    set dir [makeDirectory deck[incr ::deck_count]]
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b [file join $::cases rc.sp] 2>@1} output]
    cd $here
    if {$code} {
        error "ngspice failed: $output"
    }
    return $dir
}
set deck_count 0

proc output_file {name text} {
    makeFile $text $name [makeDirectory files]
}

# ngspice output

test wrdata-rc {settling of both ngspice steps read from wrdata} -body {
    set wave [settle::read_wrdata [file join [run_deck] rc.wr]]
    lassign [dict get $wave columns] rising falling
    set times [dict get $wave time]
    list [llength [dict get $wave columns]] [expr {[llength $times] > 5000}] \
        [near [settle::settling_time $times $rising 1e-6 0.02] $settle_2pct 0.02e-6] \
        [near [settle::settling_time $times $falling 1e-6 0.02] $settle_2pct 0.02e-6]
} -result {2 1 1 1}

test print-rc {print output split into two tables gives every vector with the same times} -body {
    set dir [run_deck]
    set printed [settle::read_print [file join $dir rc.print]]
    set written [settle::read_wrdata [file join $dir rc.wr]]
    set times [dict get $printed time]
    lassign [dict get $printed columns] rising falling step fall_step
    list [llength [dict get $printed columns]] [expr {[llength $times] == [llength [dict get $written time]]}] \
        [near [settle::settling_time $times $rising 1e-6 0.02] $settle_2pct 0.02e-6] \
        [near [settle::settling_time $times $falling 1e-6 0.02] $settle_2pct 0.02e-6] \
        [lindex $step end] [lindex $fall_step end]
} -result {4 1 1 1 1.000000e+00 5.000000e-01}

test wrdata-names {a header of vector names (wr_vecnames) is skipped} -body {
    set path [output_file names.wr " time v(out) time v(in)\n 0 0 0 1\n 1e-9 0.5 1e-9 1\n"]
    settle::read_wrdata $path
} -result {time {0 1e-9} columns {{0 0.5} {1 1}}}

test wrdata-missing {a missing file fails} -body {
    settle::read_wrdata [file join $cases none.wr]
} -returnCodes error -match glob -result {no output file *none.wr}

test wrdata-empty {an empty file fails} -body {
    settle::read_wrdata [output_file empty.wr "\n"]
} -returnCodes error -match glob -result {output file *empty.wr is empty}

test wrdata-garbled {a line that is not numbers fails, with its number} -body {
    settle::read_wrdata [output_file garbled.wr " 0 0 0 1\n 1e-9 0.5 1e-9 1\nError: no such vector v(x)\n 2e-9 0.6 2e-9 1\n"]
} -returnCodes error -match glob -result {*garbled.wr:3: 5 columns where the file has 4 (truncated or garbled): Error: no such vector v(x)}

test wrdata-garbled-number {a word that is not a number fails} -body {
    settle::read_wrdata [output_file word.wr " 0 0 0 1\n 1e-9 0.5 1e-9 high\n"]
} -returnCodes error -match glob -result {*word.wr:2: not a number: high}

test wrdata-garbled-header {a first line that is not a header of names fails} -body {
    settle::read_wrdata [output_file text.wr "Error: simulation interrupted\n 0 0 0 1\n"]
} -returnCodes error -match glob -result {*text.wr:1: garbled line: Error: simulation interrupted}

test wrdata-truncated {a short last line fails} -body {
    settle::read_wrdata [output_file truncated.wr " 0 0 0 1\n 1e-9 0.5 1e-9 1\n 2e-9 0.6 2e-"]
} -returnCodes error -match glob -result {*truncated.wr:3: 3 columns where the file has 4 (truncated or garbled): 2e-9 0.6 2e-}

test wrdata-odd {an odd number of columns fails} -body {
    settle::read_wrdata [output_file single.wr " 0 0 1\n 1e-9 0.5 1\n"]
} -returnCodes error -match glob -result {*single.wr:1: 3 columns, expected pairs*}

test wrdata-scales {pairs whose times disagree fail} -body {
    settle::read_wrdata [output_file scales.wr " 0 0 0 1\n 1e-9 0.5 2e-9 1\n"]
} -returnCodes error -match glob -result {*scales.wr:2: the scales of the vectors disagree (1e-9 and 2e-9)}

test wrdata-time-back {time that goes back fails} -body {
    settle::read_wrdata [output_file back.wr " 0 0\n 2e-9 0.5\n 1e-9 0.6\n"]
} -returnCodes error -match glob -result {*back.wr:3: time goes back from 2e-9 to 1e-9}

test wrdata-nan {a value of nan fails} -body {
    settle::read_wrdata [output_file nan.wr " 0 0\n 1e-9 nan\n"]
} -returnCodes error -match glob -result {*nan.wr:2: not a number: nan}

test wrdata-equal-times {equal times, as from steps below the printed precision, are kept} -body {
    dict get [settle::read_wrdata [output_file equal.wr " 0 0\n 1e-9 0.5\n 1e-9 0.6\n"]] time
} -result {0 1e-9 1e-9}

set print_head "title\n  Transient Analysis\n----\nIndex   time    v(out)\n----\n"

test print-missing {a missing print file fails} -body {
    settle::read_print [file join $cases none.print]
} -returnCodes error -match glob -result {no output file *none.print}

test print-empty {an empty print file fails} -body {
    settle::read_print [output_file empty.print ""]
} -returnCodes error -match glob -result {output file *empty.print is empty}

test print-no-table {a print file without a table fails} -body {
    settle::read_print [output_file title.print "title\n  Transient Analysis\n"]
} -returnCodes error -match glob -result {output file *title.print has no data}

test print-garbled {a garbled row fails} -body {
    settle::read_print [output_file garbled.print "${print_head}0\t0\t0\n1\t1e-9\tabc\n"]
} -returnCodes error -match glob -result {*garbled.print:7: not a number: abc}

test print-truncated {a short row fails} -body {
    settle::read_print [output_file truncated.print "${print_head}0\t0\t0\n1\t1e-9\n"]
} -returnCodes error -match glob -result {*truncated.print:7: 2 columns where the header has 3 (truncated or garbled): 1*1e-9}

test print-short-table {a second table shorter than the first fails} -body {
    set text "${print_head}0\t0\t0\n1\t1e-9\t1\n\fIndex time v(in)\n----\n0\t0\t1\n"
    settle::read_print [output_file short.print $text]
} -returnCodes error -match glob -result {*short.print: the table of v(in) and the first table have different times (truncated?)}

test print-blank {rows after a blank line inside a table fail} -body {
    settle::read_print [output_file blank.print "${print_head}0\t0\t0\n\n1\t1e-9\t1\n"]
} -returnCodes error -match glob -result {*blank.print:8: a row outside a table: 1*}

test print-index {a skipped index fails} -body {
    settle::read_print [output_file index.print "${print_head}0\t0\t0\n2\t1e-9\t1\n"]
} -returnCodes error -match glob -result {*index.print:7: index 2 out of order}

# edges

test edge-rising {half level of a rising step after tau ln 2} -body {
    lassign [rc_step 0 1 1e-6 10e-6] times values
    near [settle::edge_time $times $values 0.5] [expr {1e-6 + $tau * log(2)}] 1e-9
} -result 1

test edge-falling {half level of a falling step, the same call} -body {
    lassign [rc_step 1 0 1e-6 10e-6] times values
    near [settle::edge_time $times $values 0.5] [expr {1e-6 + $tau * log(2)}] 1e-9
} -result 1

test edge-first {the first of several crossings} -body {
    settle::edge_time {0 1 2 3 4} {0 2 0 2 0} 1
} -result 0.5

test edge-touch {a wave that touches the level and turns back does not cross} -body {
    settle::edge_time {0 1 2} {0 1 0} 1
} -returnCodes error -result {the wave never crosses 1}

test edge-flat-top {samples exactly at the level give the first of them} -body {
    settle::edge_time {0 1 2 3} {0 1 1 2} 1
} -result 1.0

test edge-never {a level beyond the wave fails} -body {
    lassign [rc_step 0 1 1e-6 10e-6] times values
    settle::edge_time $times $values 1.5
} -returnCodes error -result {the wave never crosses 1.5}

test edge-empty {an empty wave fails} -body {
    settle::edge_time {} {} 0.5
} -returnCodes error -result {empty wave}

test edge-lengths {times and values of different lengths fail} -body {
    settle::edge_time {0 1 2} {0 1} 0.5
} -returnCodes error -result {3 times for 2 values}

test edge-swapped {times and values swapped fail} -body {
    settle::edge_time {0 1 0.5 0} {0 1e-6 2e-6 3e-6} 1e-6
} -returnCodes error -result {times decrease at sample 2 (1 to 0.5); are times and values swapped?}

# settling

test settle-rc {rc step settles to 2 % after tau ln 50} -body {
    lassign [rc_step 0 1 1e-6 30e-6] times values
    set settled [settle::settling_time $times $values 1e-6 0.02]
    list [near $settled $settle_2pct 0.01e-6] [near $settled [expr {2 * $settle_2pct}] 1e-6] \
        [near $settled [expr {$settle_2pct / 2}] 1e-6]
} -result {1 0 0}

test settle-band {the band sets the time, 1 % and 5 % after tau ln 100 and tau ln 20} -body {
    lassign [rc_step 0 1 1e-6 30e-6] times values
    list [near [settle::settling_time $times $values 1e-6 0.01] [expr {$tau * log(100)}] 0.01e-6] \
        [near [settle::settling_time $times $values 1e-6 0.05] [expr {$tau * log(20)}] 0.01e-6] \
        [near [settle::settling_time $times $values 1e-6 0.05] $settle_2pct 0.5e-6]
} -result {1 1 0}

test settle-falling {a falling step to half its level settles in the same time} -body {
    lassign [rc_step 1 0.5 1e-6 30e-6] times values
    near [settle::settling_time $times $values 1e-6 0.02] $settle_2pct 0.01e-6
} -result 1

test settle-negative {a step to a negative level settles in the same time} -body {
    lassign [rc_step 0 -1 1e-6 30e-6] times values
    near [settle::settling_time $times $values 1e-6 0.02] $settle_2pct 0.01e-6
} -result 1

test settle-coarse {a coarse sampling is interpolated at the band edge} -body {
    lassign [rc_step 0 1 1e-6 30e-6 0.25e-6] times values
    near [settle::settling_time $times $values 1e-6 0.02] $settle_2pct 0.05e-6
} -result 1

test settle-tail {a tail of 5 us gives the same time as the default} -body {
    lassign [rc_step 0 1 1e-6 30e-6] times values
    near [settle::settling_time $times $values 1e-6 0.02 5e-6] $settle_2pct 0.01e-6
} -result 1

test settle-from-later {from 1 us after the step takes 1 us off} -body {
    lassign [rc_step 0 1 1e-6 30e-6] times values
    near [settle::settling_time $times $values 2e-6 0.02] [expr {$settle_2pct - 1e-6}] 0.01e-6
} -result 1

test settle-from-settled {from after the wave settled gives zero} -body {
    lassign [rc_step 0 1 1e-6 30e-6] times values
    settle::settling_time $times $values 10e-6 0.02
} -result 0.0

test settle-from-early {from before the step counts the wait before it} -body {
    lassign [rc_step 0 1 1e-6 30e-6] times values
    near [settle::settling_time $times $values 0 0.02] [expr {$settle_2pct + 1e-6}] 0.01e-6
} -result 1

test settle-from-outside {from beyond the wave fails} -body {
    lassign [rc_step 0 1 1e-6 30e-6] times values
    settle::settling_time $times $values 40e-6 0.02
} -returnCodes error -match glob -result {from 40e-6 is outside the wave (0.0 to 3*)}

test settle-band-percent {a band given in percent fails} -body {
    lassign [rc_step 0 1 1e-6 30e-6] times values
    settle::settling_time $times $values 1e-6 2
} -returnCodes error -result {band 2 must be a fraction between 0 and 1, for example 0.02}

test settle-tail-long {a tail longer than the wave fails} -body {
    lassign [rc_step 0 1 1e-6 30e-6] times values
    settle::settling_time $times $values 1e-6 0.02 40e-6
} -returnCodes error -match glob -result {tail 40e-6 must be positive and no longer than the wave*}

test settle-never {a ramp to the end never settles} -body {
    settle::settling_time {0 1 2 3 4 5 6 7 8 9 10} {0 1 2 3 4 5 6 7 8 9 10} 0 0.02
} -returnCodes error -match glob -result {never settles: 10 at 10 is outside 0.02 of the final value 9.5}

test settle-ringing {a ringing that grows to the end never settles} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        set time [expr {$index * 1e-8}]
        lappend times $time
        lappend values [expr {1 + 0.001 * exp($time / 1e-6) * sin(2 * acos(-1) * $time / 0.37e-6)}]
    }
    settle::settling_time $times $values 0 0.02
} -returnCodes error -match glob -result {never settles: *}

test settle-zero {a wave that ends at zero fails} -body {
    lassign [rc_step 1 0 1e-6 10e-6] times values
    set values [lreplace $values end-300 end {*}[lrepeat 301 0.0]]
    settle::settling_time $times $values 1e-6 0.02
} -returnCodes error -result {final value is zero, so the band around it is empty}

test settle-empty {an empty wave fails} -body {
    settle::settling_time {} {} 0 0.02
} -returnCodes error -result {empty wave}

test settle-swapped {times and values swapped fail} -body {
    settle::settling_time {0 1 0.8 1} {0 1e-6 2e-6 3e-6} 0 0.02
} -returnCodes error -result {times decrease at sample 2 (1 to 0.8); are times and values swapped?}

# worst of the corners

test worst-max {the largest figure in either order} -body {
    list [settle::worst {3.9 7.67 5.2} max] [settle::worst {7.67 5.2 3.9} max] [settle::worst {5.2 3.9 7.67} max]
} -result {7.67 7.67 7.67}

test worst-min {the smallest figure in either order} -body {
    list [settle::worst {75.6 80.1 -3} min] [settle::worst {-3 80.1 75.6} min]
} -result {-3 -3}

test worst-empty {no figures fail} -body {
    settle::worst {} max
} -returnCodes error -result {no figures}

test worst-text {a figure that is not a number fails} -body {
    settle::worst {1.2 missing 0.8} min
} -returnCodes error -result {not a number: missing}

test worst-nan {nan fails} -body {
    settle::worst {1.2 NaN} max
} -returnCodes error -result {not a number: NaN}

test worst-mode {an unknown mode fails} -body {
    settle::worst {1 2} largest
} -returnCodes error -result {mode must be max or min, not largest}

cleanupTests
