namespace eval settle {}

proc settle::read_text {path} {
    if {![file isfile $path]} {
        error "no output file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "output file $path is empty"
    }
    return $text
}

proc settle::is_number {word} {
    expr {[string is double -strict $word] && ![regexp -nocase {nan|inf} $word]}
}

proc settle::check_time {path number previous time} {
    if {$previous ne "" && $time < $previous} {
        error "$path:$number: time goes back from $previous to $time"
    }
}

# ngspice wrdata: pairs of columns (scale, value), one pair for each vector
proc settle::read_wrdata {path} {
    set lines [split [read_text $path] \n]
    set width 0
    set header {}
    set times {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }

        # names written under wr_vecnames, as "time v(out) time v(in)"
        if {$width == 0 && $header eq "" && ![is_number [lindex $words 0]]} {
            set header [list $number $words]
            continue
        }

        if {$width == 0} {
            set width [llength $words]
            if {$width % 2 != 0} {
                error "$path:$number: $width columns, expected pairs of time and value (wr_singlescale is not read)"
            }
        } elseif {[llength $words] != $width} {
            error "$path:$number: [llength $words] columns where the file has $width (truncated or garbled): [string trim $line]"
        }
        foreach word $words {
            if {![is_number $word]} {
                error "$path:$number: not a number: $word"
            }
        }

        set time [lindex $words 0]
        check_time $path $number [lindex $times end] $time
        lappend times $time
        set index 0
        foreach {scale value} $words {
            if {$scale != $time} {
                error "$path:$number: the scales of the vectors disagree ($time and $scale)"
            }
            lappend column($index) $value
            incr index
        }
    }

    if {$width == 0} {
        error "output file $path has no data"
    }
    if {$header ne ""} {
        lassign $header number names
        set scales [lmap {scale name} $names {set scale}]
        if {[llength $names] != $width || [llength [lsort -unique $scales]] != 1} {
            error "$path:$number: garbled line: [join $names]"
        }
    }
    set columns {}
    for {set index 0} {$index < $width / 2} {incr index} {
        lappend columns $column($index)
    }
    dict create time $times columns $columns
}

# ngspice print: pages of "Index time v1 v2 ..." tables; vectors beyond the
# page width go to further tables, whose index starts at 0 again
proc settle::read_print {path} {
    set lines [split [read_text $path] \n]
    set tables {}
    set state preamble
    set names {}
    set table_names {}
    set times {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "\f"} {
            set state preamble
        }
        set words [regexp -all -inline {\S+} $line]
        if {$state eq "preamble"} {
            if {[string is integer -strict [lindex $words 0]] && [llength $words] > 1
                && [is_number [lindex $words 1]]} {
                error "$path:$number: a row outside a table: $line"
            }
            if {[lindex $words 0] eq "Index"} {
                if {[llength $words] < 3 || [lindex $words 1] ne "time"} {
                    error "$path:$number: expected a header Index time VECTOR ..., found: $line"
                }
                set names [lrange $words 2 end]
                set state rule
            }
            continue
        }
        if {$state eq "rule"} {
            if {![regexp {^-+$} [string trim $line]]} {
                error "$path:$number: expected a ruled line under the header, found: $line"
            }
            set state rows
            continue
        }

        if {[llength $words] == 0} {
            set state preamble
            continue
        }
        if {[llength $words] != [llength $names] + 2} {
            error "$path:$number: [llength $words] columns where the header has [expr {[llength $names] + 2}] (truncated or garbled): [string trim $line]"
        }
        foreach word $words {
            if {![is_number $word]} {
                error "$path:$number: not a number: $word"
            }
        }
        set index [lindex $words 0]
        if {![string is integer -strict $index]} {
            error "$path:$number: index $index is not an integer"
        }
        if {$index == 0} {
            if {$table_names ne ""} {
                lappend tables [list $table_names $times $rows]
            }
            set table_names $names
            set times {}
            set rows {}
        } elseif {$table_names eq "" || $index != [llength $times]} {
            error "$path:$number: index $index out of order"
        } elseif {$names ne $table_names} {
            error "$path:$number: header changed within a table"
        }
        check_time $path $number [lindex $times end] [lindex $words 1]
        lappend times [lindex $words 1]
        lappend rows [lrange $words 2 end]
    }
    if {$table_names eq ""} {
        error "output file $path has no data"
    }
    lappend tables [list $table_names $times $rows]

    set first_times [lindex $tables 0 1]
    set columns {}
    foreach table $tables {
        lassign $table names times rows
        if {$times ne $first_times} {
            error "output file $path: the table of [join $names] and the first table have different times (truncated?)"
        }
        array unset column
        foreach row $rows {
            set index 0
            foreach value $row {
                lappend column($index) $value
                incr index
            }
        }
        for {set index 0} {$index < [llength $names]} {incr index} {
            lappend columns $column($index)
        }
    }
    dict create time $first_times columns $columns
}

# wave checks
proc settle::check_wave {times values} {
    if {[llength $times] == 0 || [llength $values] == 0} {
        error "empty wave"
    }
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times for [llength $values] values"
    }
    set previous {}
    set index 0
    foreach time $times value $values {
        if {![is_number $time] || ![is_number $value]} {
            error "sample $index is not a number: $time $value"
        }
        if {$previous ne "" && $time < $previous} {
            error "times decrease at sample $index ($previous to $time); are times and values swapped?"
        }
        set previous $time
        incr index
    }
}

proc settle::check_number {what value} {
    if {![is_number $value]} {
        error "$what is not a number: $value"
    }
}

# time at which the straight line through two samples reaches level
proc settle::crossing {time1 value1 time2 value2 level} {
    if {$value2 == $value1 || $time2 == $time1} {
        return [expr {double($time2)}]
    }
    expr {$time1 + ($time2 - $time1) * ($level - $value1) / double($value2 - $value1)}
}

proc settle::value_at {times values time} {
    check_wave $times $values
    check_number time $time
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the wave ([lindex $times 0] to [lindex $times end])"
    }
    set index 0
    foreach sample $times {
        if {$sample >= $time} {
            break
        }
        incr index
    }
    if {$index == 0} {
        return [lindex $values 0]
    }
    set time1 [lindex $times $index-1]
    set time2 [lindex $times $index]
    set value1 [lindex $values $index-1]
    set value2 [lindex $values $index]
    if {$time2 == $time1} {
        return $value2
    }
    expr {$value1 + ($value2 - $value1) * ($time - $time1) / double($time2 - $time1)}
}

proc settle::edge_time {times values level} {
    check_wave $times $values
    check_number level $level

    # a crossing ends the run of samples on one side; samples exactly at the
    # level between the two sides give the first time at the level
    set side 0
    set last {}
    set index 0
    foreach time $times value $values {
        set here [expr {$value > $level ? 1 : $value < $level ? -1 : 0}]
        if {$here != 0} {
            if {$side != 0 && $here != $side} {
                if {$last + 1 < $index} {
                    return [expr {double([lindex $times $last+1])}]
                }
                return [crossing [lindex $times $last] [lindex $values $last] $time $value $level]
            }
            set side $here
            set last $index
        }
        incr index
    }
    error "the wave never crosses $level"
}

proc settle::settling_time {times values from band {tail {}}} {
    check_wave $times $values
    check_number from $from
    check_number band $band
    set start [lindex $times 0]
    set end [lindex $times end]
    if {$from < $start || $from >= $end} {
        error "from $from is outside the wave ($start to $end)"
    }
    if {$band <= 0 || $band >= 1} {
        error "band $band must be a fraction between 0 and 1, for example 0.02"
    }
    if {$tail eq ""} {
        set tail [expr {0.1 * ($end - $start)}]
    }
    check_number tail $tail
    if {$tail <= 0 || $tail > $end - $start} {
        error "tail $tail must be positive and no longer than the wave ([expr {$end - $start}])"
    }

    # final value, time-weighted mean of the tail
    set tail_start [expr {$end - $tail}]
    set area 0.0
    set previous_time $tail_start
    set previous_value [value_at $times $values $tail_start]
    foreach time $times value $values {
        if {$time <= $tail_start} {
            continue
        }
        set area [expr {$area + ($time - $previous_time) * ($value + $previous_value) / 2.0}]
        set previous_time $time
        set previous_value $value
    }
    set final [expr {$area / $tail}]
    set peak 0.0
    foreach value $values {
        set peak [expr {max($peak, abs($value))}]
    }
    if {abs($final) <= 1e-12 * $peak} {
        error "final value is zero, so the band around it is empty"
    }
    set edge [expr {$band * abs($final)}]

    # the wave from `from` on, its first point interpolated
    set wave_times [list $from]
    set wave_values [list [value_at $times $values $from]]
    foreach time $times value $values {
        if {$time > $from} {
            lappend wave_times $time
            lappend wave_values $value
        }
    }

    if {abs([lindex $wave_values end] - $final) > $edge} {
        error "never settles: [lindex $wave_values end] at $end is outside $band of the final value $final"
    }
    set last -1
    set index 0
    foreach value $wave_values {
        if {abs($value - $final) > $edge} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return 0.0
    }
    set value1 [lindex $wave_values $last]
    set level [expr {$value1 > $final ? $final + $edge : $final - $edge}]
    set time [crossing [lindex $wave_times $last] $value1 \
        [lindex $wave_times $last+1] [lindex $wave_values $last+1] $level]
    expr {$time - $from}
}

proc settle::worst {figures mode} {
    if {$mode ni {max min}} {
        error "mode must be max or min, not $mode"
    }
    if {[llength $figures] == 0} {
        error "no figures"
    }
    set best {}
    foreach figure $figures {
        if {![is_number $figure]} {
            error "not a number: $figure"
        }
        if {$best eq "" || ($mode eq "max" ? $figure > $best : $figure < $best)} {
            set best $figure
        }
    }
    return $best
}
