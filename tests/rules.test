package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases rules]
source [file join $root scripts rules.tcl]

set drawer {
layout = RBA::Layout.new
layout.dbu = 0.001
cell = nil
File.readlines($spec).each do |line|
  words = line.split
  if words[0] == "cell"
    cell = layout.create_cell(words[1])
  else
    layer = layout.layer(words[1].to_i, words[2].to_i)
    cell.shapes(layer).insert(RBA::DBox.new(*words[3..6].map(&:to_f)))
  end
end
layout.write($output)
}

# rectangles of a case file, its fields evaluated with the parameters and
# turned so that the first line lies left, right, below or above the second
proc rectangles {case parameters turn} {
    dict with parameters {}
    set found {}
    foreach line [split [rules::read_file [file join $::cases $case.rects]] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [lassign [subst -nocommands -nobackslashes $line] layer]
        lassign [lmap field $fields {expr $field}] x1 y1 x2 y2
        switch -- $turn {
            left {}
            right {lassign [list [expr {-$x2}] $y1 [expr {-$x1}] $y2] x1 y1 x2 y2}
            below {lassign [list $y1 $x1 $y2 $x2] x1 y1 x2 y2}
            above {lassign [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]] x1 y1 x2 y2}
        }
        lappend found [list $layer $x1 $y1 $x2 $y2]
    }
    return $found
}

# writes one GDS holding a top cell for each {name case parameters turn}
proc draw {gds cells} {
    set spec [file join [file dirname $gds] cells.spec]
    set lines {}
    foreach cell $cells {
        lassign $cell name case parameters turn
        lappend lines "cell $name"
        foreach rectangle [rectangles $case $parameters $turn] {
            lassign $rectangle layer x1 y1 x2 y2
            lappend lines "rect [string map {/ { }} [dict get $rules::layers $layer]] $x1 $y1 $x2 $y2"
        }
    }
    set channel [open $spec w]
    puts $channel [join $lines \n]
    close $channel
    set script [file join [file dirname $gds] draw.rb]
    set channel [open $script w]
    puts $channel $::drawer
    close $channel
    exec klayout -b -r $script -rd spec=$spec -rd output=$gds
}

# value and verdict of one figure as the script judges it
proc outcome {cell label} {
    set found [dict get $::figures $cell]
    set value [dict get $found $label]
    if {$value eq "none"} {
        return none
    }
    lassign [rules::judge $found] lines failed
    list $value [expr {$label in $failed ? "VIOLATED" : "ok"}]
}

# the reach to two decimals, enough to tell 19 from 21 um
proc reach {cell} {
    lassign [outcome $cell LU.b] value verdict
    list [format %.2f $value] $verdict
}

proc outcomes {name label} {
    lmap turn $::turns {outcome ${name}_$turn $label}
}

# runs the script as a user would and returns the exit code and the output
proc run_script {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root scripts rules.tcl] {*}$args 2>@1} output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code $output
}

set turns {left right below above}
set pairs {
    m1_021 {layer Metal1 width 0.5 run 5 space 0.21 narrow 0.16}
    m1_023 {layer Metal1 width 0.5 run 5 space 0.23 narrow 0.16}
    m2_023 {layer Metal2 width 0.5 run 5 space 0.23 narrow 0.2}
    m2_025 {layer Metal2 width 0.5 run 5 space 0.25 narrow 0.2}
    m1_059 {layer Metal1 width 10.5 run 10.5 space 0.59 narrow 0.16}
    m1_061 {layer Metal1 width 10.5 run 10.5 space 0.61 narrow 0.16}
}
set singles {
    tie_19 tie {reach 19}
    tie_21 tie {reach 21}
    tie_diagonal tie_diagonal {}
    tie_ring tie_ring {}
    tie_well tie_well {}
    tie_uncontacted tie_uncontacted {}
    tie_none tie_none {}
    run_1 pair {layer Metal1 width 0.5 run 1 space 0.2 narrow 0.16}
    run_101 pair {layer Metal1 width 0.5 run 1.01 space 0.2 narrow 0.16}
    width_03 pair {layer Metal1 width 0.3 run 5 space 0.2 narrow 0.16}
    width_031 pair {layer Metal1 width 0.31 run 5 space 0.2 narrow 0.16}
    width_10 pair {layer Metal1 width 10 run 12 space 0.5 narrow 0.16}
    m5_023 pair {layer Metal5 width 0.5 run 5 space 0.23 narrow 0.2}
    tm2_49 pair {layer TopMetal2 width 5.5 run 51 space 4.9 narrow 2}
    tm2_51 pair {layer TopMetal2 width 5.5 run 51 space 5.1 narrow 2}
}
set drawn {}
foreach {name parameters} $pairs {
    foreach turn $turns {
        lappend drawn [list ${name}_$turn pair $parameters $turn]
    }
}
foreach {name case parameters} $singles {
    lappend drawn [list $name $case $parameters left]
}
set gds [file join [makeDirectory layouts] cases.gds]
set figures {}

test draw {every case is drawn and measured in one KLayout run each} -body {
    draw $gds $drawn
    set figures [rules::measure $gds [lmap cell $drawn {lindex $cell 0}]]
    dict size $figures
} -result 39

test tie-19 {a tie 19 um away holds} -body {
    reach tie_19
} -result {19.00 ok}

test tie-21 {a tie 21 um away fails} -body {
    reach tie_21
} -result {21.00 VIOLATED}

test tie-diagonal {the reach is measured straight, not along the axes} -body {
    reach tie_diagonal
} -result {18.00 ok}

test tie-ring {a ring of ties counts, and the worst point may lie inside the N+ area} -body {
    reach tie_ring
} -result {5.00 ok}

test tie-well {N+ active inside an N-well is not counted} -body {
    reach tie_well
} -result {5.00 ok}

test tie-uncontacted {P+ active without a contact is no tie} -body {
    reach tie_uncontacted
} -result {25.00 VIOLATED}

test tie-none {N+ active with no tie at all fails} -body {
    lassign [rules::judge [dict get $figures tie_none]] lines failed
    list [dict get $figures tie_none LU.b] $failed
} -result {notie LU.b}

test metal1-021 {Metal1 at 0.21 um beside a 0.5 um line fails, in every order} -body {
    outcomes m1_021 M1.e
} -result [lrepeat 4 {0.210 VIOLATED}]

test metal1-023 {Metal1 at 0.23 um beside a 0.5 um line holds, in every order} -body {
    outcomes m1_023 M1.e
} -result [lrepeat 4 {0.230 ok}]

test metal2-023 {Metal2 at 0.23 um beside a 0.5 um line fails, in every order} -body {
    outcomes m2_023 M2.e
} -result [lrepeat 4 {0.230 VIOLATED}]

test metal2-025 {Metal2 at 0.25 um beside a 0.5 um line holds, in every order} -body {
    outcomes m2_025 M2.e
} -result [lrepeat 4 {0.250 ok}]

test metal1-059 {0.59 um beside a 10.5 um line over 10.5 um fails, in every order} -body {
    list [outcomes m1_059 M1.f] [outcomes m1_059 M1.e]
} -result [list [lrepeat 4 {0.590 VIOLATED}] [lrepeat 4 {0.590 ok}]]

test metal1-061 {0.61 um beside a 10.5 um line over 10.5 um holds, in every order} -body {
    outcomes m1_061 M1.f
} -result [lrepeat 4 {0.610 ok}]

test only-others {a pair on one layer leaves every other class at none} -body {
    lsort -unique [lmap label [dict keys [dict get $figures m1_021_left]] {
        expr {$label in {LU.b M1.e} ? "" : [outcome m1_021_left $label]}
    }]
} -result {{} none}

test run-limit {a parallel run of exactly 1 um does not count, 1.01 um does} -body {
    list [outcome run_1 M1.e] [outcome run_101 M1.e]
} -result {none {0.200 VIOLATED}}

test width-limit {a line exactly 0.3 um wide is not wide, 0.31 um is} -body {
    list [outcome width_03 M1.e] [outcome width_031 M1.e]
} -result {none {0.200 VIOLATED}}

test width-10 {a line exactly 10 um wide falls in the 0.22 um class only} -body {
    list [outcome width_10 M1.e] [outcome width_10 M1.f]
} -result {{0.500 ok} none}

test metal5 {Metal5 is checked like Metal2} -body {
    list [outcome m5_023 M5.e] [outcome m5_023 M2.e]
} -result {{0.230 VIOLATED} none}

test topmetal2 {TopMetal2 beside a 5.5 um line over 51 um needs 5 um} -body {
    list [outcome tm2_49 TM2.bR] [outcome tm2_51 TM2.bR]
} -result {{4.900 VIOLATED} {5.100 ok}}

test script-holds {the script passes a clean cell and prints every figure with its limit} -body {
    lassign [run_script $gds m1_023_left] code output
    list $code [llength [split $output \n]] \
        [string match "*M1.e    Metal1        0.230 um space, limit 0.22 um  ok*" $output] \
        [string match "*LU.b    N+         no N+ area outside an N-well*" $output] \
        [lindex [split $output \n] end]
} -result [list 0 14 1 1 "every rule holds in $gds"]

test script-space {the script fails a narrow space} -body {
    run_script $gds m2_023_above
} -match glob -result {1 {*M2.e    Metal2        0.230 um space, limit 0.24 um  VIOLATED*error: M2.e violated in *cases.gds}}

test script-tie {the script fails a far tie} -body {
    run_script $gds tie_21
} -match glob -result {1 {*LU.b    N+           21.0* um to a tie, limit 20 um  VIOLATED*error: LU.b violated in *cases.gds}}

test script-missing {a missing layout fails} -body {
    run_script [file join [temporaryDirectory] none.gds]
} -match glob -result {1 {error: no layout */none.gds}}

test script-garbled {a text file in place of a GDS fails} -body {
    run_script [makeFile "not a layout\n" garbled.gds]
} -match glob -result {1 {error: klayout: *garbled.gds*}}

test script-cut {a GDS cut short fails} -body {
    set channel [open $gds rb]
    set data [read $channel]
    close $channel
    set channel [open [file join [temporaryDirectory] cut.gds] wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    run_script [file join [temporaryDirectory] cut.gds] m1_023_left
} -cleanup {
    file delete [file join [temporaryDirectory] cut.gds]
} -match glob -result {1 {error: klayout: *}}

test script-cell {a top cell not in the layout fails} -body {
    run_script $gds nothing
} -match glob -result {1 {error: klayout: no cell nothing in *cases.gds}}

test script-tops {a layout of many top cells fails unless one is named} -body {
    run_script $gds
} -match glob -result {1 {error: klayout: *cases.gds has 39 top cells, name one of *}}

test script-no-klayout {the script fails when KLayout cannot start} -body {
    set saved $env(PATH)
    set env(PATH) [temporaryDirectory]
    set result [run_script $gds m1_023_left]
    set env(PATH) $saved
    set result
} -match glob -result {1 {error: klayout failed on *}}

test script-usage {the script needs a layout} -body {
    run_script
} -result {1 {error: usage: rules.tcl LAYOUT.gds ?TOPCELL?}}

test parse-line {an unknown line from KLayout fails} -body {
    rules::parse "cell a\nlu a 1.000\nwarning: something\ndone" a
} -returnCodes error -result {cannot parse klayout line: warning: something}

test parse-number {a figure that is not a plain number fails} -body {
    rules::parse "cell a\nlu a 1e3\ndone" a
} -returnCodes error -result {cannot parse klayout line: lu a 1e3}

test parse-figure {a cell without every figure fails} -body {
    rules::parse "cell a\nlu a 1.000\nspace a M1.e none\ndone" a
} -returnCodes error -result {no M1.f figure for a}

test parse-end {output that stops early fails} -body {
    rules::parse "cell a\nlu a 1.000" a
} -returnCodes error -result {klayout output ends early}

test parse-cell {a figure under the wrong cell fails} -body {
    rules::parse "cell a\nlu b 1.000\ndone" a
} -returnCodes error -result {cannot parse klayout line: lu b 1.000}

test parse-empty {no output at all fails} -body {
    rules::parse "" {}
} -returnCodes error -result {klayout output ends early}

cleanupTests
