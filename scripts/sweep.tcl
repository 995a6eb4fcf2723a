# usage: tclsh scripts/sweep.tcl ?--jobs N? --doc PAGE ?--title TITLE? ?--work DIR? JOBFILE
#
# Job lines read NAME CONFIG BENCH CORNER ?NAME=VALUE?, and each job runs in
# DIR/NAME (build/sweeps/NAME by default). SWEEP_SIGNOFF stands in for the
# signoff command in the tests.

source [file join [file dirname [file normalize [info script]]] tran_bench.tcl]

namespace eval sweep {
    variable tail_lines 20
    variable running 0
    variable results {}
    variable output
    namespace import ::files::read_file ::files::write_file
}

# job file
proc sweep::parse_jobs {path} {
    if {![file isfile $path]} {
        error "no job file $path"
    }
    set jobs {}
    set names {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $text]
        lassign $words name config bench corner at
        if {[llength $words] ni {4 5}
            || ![regexp {^\w[\w.-]*$} $name]
            || ![regexp {\.toml$} $config]
            || ![regexp {^\w+$} $bench]
            || ![regexp {^\w+$} $corner]
            || ($at ne "" && ![regexp {^\w+=[^=]+$} $at])} {
            error "$path:$number: expected NAME CONFIG BENCH CORNER ?NAME=VALUE?, found: $text"
        }
        if {$name in $names} {
            error "$path:$number: job $name is listed twice"
        }
        lappend names $name
        lappend jobs [dict create name $name config $config bench $bench corner $corner at $at]
    }
    if {[llength $jobs] == 0} {
        error "no jobs in $path"
    }
    return $jobs
}

# the words after the signoff command
proc sweep::arguments {job work} {
    set words [list sim [dict get $job config] [dict get $job bench] --corner [dict get $job corner]]
    if {[dict get $job at] ne ""} {
        lappend words --at [dict get $job at]
    }
    lappend words -j 1 --samples 0 --out [file join $work [dict get $job name]]
}

proc sweep::signoff_command {} {
    if {[info exists ::env(SWEEP_SIGNOFF)]} {
        return $::env(SWEEP_SIGNOFF)
    }
    return signoff
}

proc sweep::shell_line {words} {
    set quoted {}
    foreach word $words {
        if {$word eq "" || [regexp {[^\w@%+=:,./-]} $word]} {
            set word "\"[string map {\\ \\\\ \" \\\" $ \\$ ` \\`} $word]\""
        }
        lappend quoted $word
    }
    join $quoted " "
}

# run folder names are CORNER or CORNER_NAME_VALUE, as tt_iload_0.005
proc sweep::where {folder} {
    set at {}
    while {[regexp {^(.+)_([A-Za-z][A-Za-z0-9]*)_([-+0-9.eE]+)$} $folder -> folder name value]} {
        set at [linsert $at 0 $name=$value]
    }
    list $folder [join $at ", "]
}

# one record for each run folder under spec/BENCH/. A command bench is read
# from command.log alone, because its attempt logs repeat the figures and
# also hold those of attempts that stopped.
proc sweep::collect {spec} {
    if {![file isdirectory $spec]} {
        error "no folder $spec"
    }
    set runs {}
    foreach bench_folder [lsort [glob -nocomplain -types d -directory $spec *]] {
        foreach run_folder [lsort [glob -nocomplain -types d -directory $bench_folder *]] {
            set log [file join $run_folder command.log]
            if {![file isfile $log]} {
                set log [file join $run_folder run.log]
            }
            set figures {}
            set text ""
            if {[file isfile $log]} {
                set text [read_file $log]
                foreach line [tran_bench::figures $text] {
                    lassign $line name equals value
                    lappend figures $name $value
                }
            }
            lassign [where [file tail $run_folder]] corner at
            lappend runs [dict create bench [file tail $bench_folder] corner $corner at $at \
                log [file join [file tail $bench_folder] [file tail $run_folder] [file tail $log]] \
                found [file isfile $log] text $text figures $figures]
        }
    }
    return $runs
}

proc sweep::row_lines {output} {
    lsearch -all -inline -regexp [split $output \n] {^row }
}

proc sweep::last_lines {text} {
    variable tail_lines
    set lines [split [string trimright $text] \n]
    lrange $lines end-[expr {$tail_lines - 1}] end
}

proc sweep::failed {result reason tail} {
    dict set result state failed
    dict set result reason $reason
    dict set result tail $tail
    return $result
}

# the state of a finished job: ok, missed when signoff ran every simulation
# but reported a row missed (its exit status 1), or failed with a reason and
# the last lines of the output that shows why
proc sweep::outcome {status output spec} {
    set result [dict create state ok reason {} tail {} runs {} rows [row_lines $output]]
    set collected [expr {![catch {collect $spec} runs]}]
    if {$collected} {
        dict set result runs $runs
    }

    set missed [expr {$status == 1 && [llength [lsearch -all -regexp [dict get $result rows] {, missed }]] > 0}]
    if {$status != 0 && !$missed} {
        return [failed $result "signoff sim exited with status $status" [last_lines $output]]
    }
    if {!$collected} {
        return [failed $result "signoff sim left $runs" [last_lines $output]]
    }
    if {[llength $runs] == 0} {
        return [failed $result "signoff sim left no run folder in $spec" [last_lines $output]]
    }
    foreach run $runs {
        if {![dict get $run found]} {
            return [failed $result "[dict get $run log] is missing" [last_lines $output]]
        }
        if {[llength [dict get $run figures]] == 0} {
            return [failed $result "[dict get $run log] has no figure" [last_lines [dict get $run text]]]
        }
    }
    if {$missed} {
        dict set result state missed
    }
    return $result
}

# scheduling
proc sweep::start {job work} {
    variable running
    variable results
    variable output
    set words [list {*}[signoff_command] {*}[arguments $job $work]]
    if {[catch {open |[list {*}$words 2>@1] r} channel]} {
        dict set results [dict get $job name] [dict create state failed \
            reason "signoff sim could not be started" tail [list $channel] runs {} rows {}]
        puts "[dict get $job name]: failed, signoff sim could not be started"
        return
    }
    set output($channel) {}
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::gather $channel $job $work]
    incr running
    puts "[dict get $job name]: started"
}

proc sweep::gather {channel job work} {
    variable running
    variable results
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }

    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code end] : 1}]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            append output($channel) \n$message
        }
    }
    set text $output($channel)
    unset output($channel)
    set name [dict get $job name]
    set result [outcome $status $text [file join $work $name spec]]
    dict set results $name $result
    set figures 0
    foreach run [dict get $result runs] {
        incr figures [expr {[llength [dict get $run figures]] / 2}]
    }
    if {[dict get $result state] ne "failed"} {
        puts "$name: [dict get $result state], $figures figures"
    } else {
        puts "$name: failed, [dict get $result reason]"
    }
    incr running -1
}

proc sweep::run_all {jobs limit work} {
    variable running
    variable results
    set results {}
    set queue $jobs
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $limit && [llength $queue] > 0} {
            start [lindex $queue 0] $work
            set queue [lrange $queue 1 end]
        }
        if {$running > 0} {
            vwait [namespace current]::running
        }
    }
    return $results
}

# page
proc sweep::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule "  "]
    set lines [list $rule]
    foreach row [list $header {*}$rows] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
        if {$row eq $header} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    join $lines \n
}

proc sweep::literal {lines} {
    if {[llength $lines] == 0} {
        set lines {{(no output)}}
    }
    set out {}
    foreach line $lines {
        lappend out [string trimright "   $line"]
    }
    return "::\n\n[join $out \n]"
}

proc sweep::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]"
}

proc sweep::document {title invocation jobs results work} {
    set parts [list [heading $title =]]
    lappend parts "This page is generated by ``$invocation`` and is\
        written again at every run, so changes belong in the job file."
    lappend parts "Every job runs one testbench at one corner with\
        ``signoff sim``, on one core and with ``--samples 0``, which leaves\
        out the mismatch rows. The figures are the ``name = number`` lines of\
        the run logs. The row lines are copied from the output of signoff as\
        printed. With a load given, signoff judges every row of the testbench\
        at that load and corner, also a row that the specification holds at\
        another load or corner only (quiescent, function_tt), so a line of\
        such a row is not a finding."

    set summary {}
    set failed 0
    foreach job $jobs {
        set state [dict get $results [dict get $job name] state]
        if {$state eq "failed"} {
            incr failed
        }
        lappend summary [list [dict get $job name] [dict get $job bench] \
            [dict get $job corner] [dict get $job at] $state]
    }
    lappend parts "The sweep ran [llength $jobs] jobs, of which $failed failed to\
        run. A job marked missed ran to its end, and signoff reported at\
        least one row missed, as its lines below show."
    lappend parts [table {Job Testbench Corner Load Result} $summary]

    foreach job $jobs {
        set name [dict get $job name]
        set result [dict get $results $name]
        lappend parts [heading $name -]
        lappend parts "The job was run as follows:"
        lappend parts [literal [list [shell_line [list signoff {*}[arguments $job $work]]]]]

        if {[dict get $result state] eq "failed"} {
            lappend parts "This job failed because [dict get $result reason].\
                The last lines of its output are:"
            lappend parts [literal [dict get $result tail]]
        }

        set rows {}
        foreach run [dict get $result runs] {
            foreach {figure value} [dict get $run figures] {
                lappend rows [list [dict get $run bench] [dict get $run corner] \
                    [dict get $run at] $figure $value]
            }
        }
        if {[llength $rows] > 0} {
            lappend parts [table {Testbench Corner Load Figure Value} $rows]
        }
        if {[llength [dict get $result rows]] > 0} {
            lappend parts "The rows printed by signoff are:"
            lappend parts [literal [dict get $result rows]]
        } else {
            lappend parts "No row was printed by signoff for this job."
        }
    }
    return "[join $parts \n\n]\n"
}

# command line
proc sweep::main {argv {invocation {}}} {
    if {$invocation eq ""} {
        set invocation [shell_line [list tclsh scripts/sweep.tcl {*}$argv]]
    }
    set limit 2
    set page {}
    set title Sweep
    set work build/sweeps
    while {[string match --* [lindex $argv 0]]} {
        set option [lindex $argv 0]
        if {$option ni {--jobs --doc --title --work}} {
            error "unknown option $option"
        }
        if {[llength $argv] < 2} {
            error "$option needs a value"
        }
        set value [lindex $argv 1]
        set argv [lrange $argv 2 end]
        switch -- $option {
            --jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    error "--jobs needs a positive number, found $value"
                }
                set limit $value
            }
            --doc {set page $value}
            --title {set title $value}
            --work {set work $value}
        }
    }
    if {[llength $argv] != 1 || $page eq ""} {
        error "usage: sweep.tcl ?--jobs N? --doc PAGE ?--title TITLE? ?--work DIR? JOBFILE"
    }

    set jobs [parse_jobs [lindex $argv 0]]
    file mkdir $work
    set results [run_all $jobs $limit $work]

    file mkdir [file dirname $page]
    write_file $page [document $title $invocation $jobs $results $work]
    set failed 0
    dict for {name result} $results {
        if {[dict get $result state] eq "failed"} {
            incr failed
        }
    }
    puts "wrote $page, [llength $jobs] jobs, $failed failed"
    expr {$failed > 0}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fconfigure stdout -buffering line
    if {[catch {sweep::main $argv [sweep::shell_line [list tclsh $argv0 {*}$argv]]} code]} {
        puts "error: $code"
        exit 1
    }
    exit $code
}
