# ngspice can stop at a clock edge of the sequencer when the PDK's PSP model
# returns NaN within a Newton step, and the RTL sequencer in Icarus can run
# ahead of a step that ngspice then backs out of (see the design notes). The
# deck is then run again from the start with the next maximum step, and with
# gear integration where an attempt is written as 5n:gear. Only a run that ends
# without an error is reported, with the number of attempts. Any other error
# ends the bench at once.
#
# usage: tclsh scripts/tran_bench.tcl ?--options OPTIONS? ?--swap FROM=TO? ?--replace NAME=LINE? DECK ?MAXSTEP[:METHOD] ...?
#
# --options adds one .option line to every attempt, for example the looser
# tolerances under which the sequencer's clock edges run twice as fast.
# --swap instantiates subcircuit TO wherever the deck instantiates FROM, so
# that one deck runs with either sequencer (arireg=arireg_rtl).
# --replace puts LINE in place of the deck's element NAME, or drops the
# element where LINE is empty, for example the analog clock that the RTL
# sequencer cannot take. Both can be given more than once.

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval tran_bench {
    variable default_steps {10n 10n:gear 7n 7n:gear 5n 5n:gear 3n 3n:gear}
    namespace import ::files::read_file ::files::write_file
}

# the deck with absolute include paths and its maximum step set; the cells
# come first and the run's header last, so that its parameters win over the
# deck's defaults as they do for a plain deck
proc tran_bench::compose {deck_text deck_dir header netlist max_step {method {}} {options {}} {swaps {}} {replacements {}}} {
    set lines [split [string trimright $deck_text] \n]
    set title [lindex $lines 0]
    if {[string trim $title] eq "" || [string index [string trim $title] 0] eq "."} {
        error "deck has no title line"
    }
    if {[string tolower [string trim [lindex $lines end]]] ne ".end"} {
        error "deck does not end with .end"
    }

    set out [list $title ".include $netlist"]
    if {[string trim $options] ne ""} {
        if {![regexp {^\s*\w+=\S+(\s+\w+=\S+)*\s*$} $options]} {
            error "options must be name=value words: $options"
        }
        lappend out ".option [string trim $options]"
    }
    set step_lines 0
    set swapped [dict create]
    set replaced [dict create]

    # a replaced element's continuation lines go with it
    set dropping 0
    set control 0
    foreach line [lrange $lines 1 end-1] {
        if {$dropping && [regexp {^\s*\+} $line]} {
            continue
        }
        set dropping 0
        if {[regexp -nocase {^\s*\.(control|endc)\M} $line -> card]} {
            set control [expr {[string tolower $card] eq "control"}]
        }
        set name [string tolower [lindex [regexp -inline {^\s*([^\s*.+]\S*)} $line] 1]]
        if {!$control && $name ne "" && [dict exists $replacements $name]} {
            if {[dict exists $replaced $name]} {
                error "deck has two elements named $name"
            }
            dict set replaced $name 1
            set dropping 1
            if {[dict get $replacements $name] ne ""} {
                lappend out [dict get $replacements $name]
            }
            continue
        }
        if {[regexp -nocase {^\s*x} $line] && [dict size $swaps] > 0} {
            set line [swap_instance $line $swaps swapped]
        }
        if {[regexp -nocase {^(\s*\.include\s+)(\S+)\s*$} $line -> head path]} {
            set path [string trim $path {"'}]
            if {[file pathtype $path] ne "absolute"} {
                set path [file normalize [file join $deck_dir $path]]
            }
            set line "$head$path"
        } elseif {[regexp {^\s*set\s+tran_max\s*=} $line]} {
            set line "set tran_max = $max_step"
            if {$method ne ""} {
                append line "\noption method=$method"
            }
            incr step_lines
        } elseif {[regexp -nocase {^\s*\.(lib|temp|option|options)\s} $line]} {
            error "deck sets its own models or options: $line"
        }
        lappend out $line
    }
    if {$step_lines != 1} {
        error "deck must set tran_max exactly once, found $step_lines"
    }
    dict for {from to} $swaps {
        if {![dict exists $swapped $from]} {
            error "deck has no instance of $from to swap"
        }
    }
    dict for {name line} $replacements {
        if {![dict exists $replaced $name]} {
            error "deck has no element $name to replace"
        }
    }
    lappend out ".include $header" .end
    return "[join $out \n]\n"
}

# the instance line with its subcircuit replaced where it is a key of swaps;
# the subcircuit is the last word that is not a parameter
proc tran_bench::swap_instance {line swaps swapped_name} {
    upvar $swapped_name swapped
    set words [regexp -all -inline {\S+} $line]
    for {set index [expr {[llength $words] - 1}]} {$index > 0} {incr index -1} {
        if {[string first = [lindex $words $index]] < 0} {
            break
        }
    }
    set subckt [string tolower [lindex $words $index]]
    foreach {from to} $swaps {
        if {[string tolower $from] eq $subckt} {
            dict set swapped $from 1
            return [join [lreplace $words $index $index $to] " "]
        }
    }
    return $line
}

# ok, stopped (worth another attempt) or failed; every error after a stop
# follows from the missing data, so the stop decides
# Icarus cannot go back in time. When ngspice backs out of a step that d_cosim
# has already run, the shim prints a time reversal and the run goes on with
# the RTL ahead of the analog side. Another maximum step moves the steps, as
# it does for the PSP stops.
proc tran_bench::classify {status log} {
    if {[regexp -nocase {timestep too small} $log]} {
        return stopped
    }
    if {[regexp {time reversal \([^)]*\) in Icarus Shim VPI} $log]} {
        return stopped
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            return failed
        }
        # vvp's only word when d_cosim finds no image; ngspice then runs on
        # with the outputs at their start values and exits 0
        if {[regexp {Unable to open input file} $line]} {
            return failed
        }
        # d_source's word for a clock file it cannot read; its output then
        # stays low and the run goes on
        if {[regexp {D_SOURCE: .* not read successfully} $line]} {
            return failed
        }
    }
    if {$status != 0} {
        return failed
    }
    return ok
}

# the name = number lines of a log, in order
proc tran_bench::figures {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            lappend found "$name = $value"
        }
    }
    return $found
}

proc tran_bench::simulate {deck log_path} {
    set simulator [expr {[info exists ::env(TRAN_BENCH_SIMULATOR)] ? $::env(TRAN_BENCH_SIMULATOR) : "ngspice"}]
    set status [catch {exec {*}$simulator -b $deck >& $log_path} message options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code end]
        } else {
            set status 1
        }
    }
    list $status [read_file $log_path]
}

proc tran_bench::main {argv {out stdout}} {
    variable default_steps
    set options {}
    set swaps [dict create]
    set replacements [dict create]
    while {[lindex $argv 0] in {--options --swap --replace}} {
        set flag [lindex $argv 0]
        if {[llength $argv] < 2} {
            error "$flag needs a value"
        }
        set value [lindex $argv 1]
        set argv [lrange $argv 2 end]
        if {$flag eq "--options"} {
            set options $value
        } elseif {$flag eq "--replace"} {
            if {![regexp {^(\w+)=(.*)$} $value -> name line] || [string first \n $line] >= 0} {
                error "--replace takes NAME=LINE, an element name and one line: $value"
            }
            dict set replacements [string tolower $name] [string trim $line]
        } elseif {[regexp {^(\w+)=(\w+)$} $value -> from to]} {
            dict set swaps $from $to
        } else {
            error "--swap takes FROM=TO, two subcircuit names: $value"
        }
    }
    if {[llength $argv] < 1} {
        error "usage: tran_bench.tcl ?--options OPTIONS? ?--swap FROM=TO? ?--replace NAME=LINE? DECK ?MAXSTEP\[:METHOD\] ...?"
    }
    set deck_path [file normalize [lindex $argv 0]]
    set steps [lrange $argv 1 end]
    if {[llength $steps] == 0} {
        set steps $default_steps
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set; run this bench through signoff"
        }
    }

    set deck_text [read_file $deck_path]
    set attempt 0
    foreach step $steps {
        incr attempt
        lassign [split $step :] max_step method
        if {$method ni {"" trap gear}} {
            error "unknown integration method in $step"
        }
        set run [file join $::env(SIGNOFF_DIR) attempt$attempt]
        write_file $run.sp [compose $deck_text [file dirname $deck_path] \
            $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $max_step $method $options $swaps $replacements]
        set begun [clock milliseconds]
        lassign [simulate $run.sp $run.log] status log
        set seconds [expr {([clock milliseconds] - $begun) / 1000}]
        set verdict [classify $status $log]
        puts $out "note: attempt $attempt, maximum step $max_step[expr {$method eq "" ? "" : ", $method"}]: $verdict after $seconds s (log in [file tail $run].log)"
        switch -- $verdict {
            ok {
                foreach line [figures $log] {
                    puts $out $line
                }
                puts $out "tran_attempts = $attempt"
                return 0
            }
            stopped {
                continue
            }
            default {
                puts $out "error: the simulation failed, see [file tail $run].log"
                return 1
            }
        }
    }
    puts $out "error: ngspice stopped early in all $attempt attempts"
    return 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tran_bench::main $argv} code]} {
        puts "error: $code"
        exit 1
    }
    exit $code
}
