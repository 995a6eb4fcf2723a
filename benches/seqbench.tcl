namespace eval seqbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $seqbench::root scripts files.tcl]
namespace eval seqbench {
    namespace import ::files::read_file
}

proc seqbench::sources {} {
    variable root
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set benches [lsort [glob -nocomplain -directory [file join $root benches seqbench] *.sv]]
    if {[llength $benches] == 0} {
        error "no bench sources in [file join $root benches seqbench]"
    }
    set files [list {*}$benches [file join $root model arireg_model.sv] [file join $root rtl sequencer.sv] \
        [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]
    foreach file $files {
        if {![file isfile $file]} {
            error "missing source $file"
        }
    }
    return $files
}

# runs a command with its output in a log; a non-zero exit is an error
proc seqbench::run {what log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "$what failed, see [file tail $log]: [string trim $message]"
    }
    read_file $log
}

# the counts of the bench's log; every line must be one of its own
proc seqbench::parse {text} {
    set counts [dict create]
    set fail_lines {}
    set unknown_lines {}
    set notes {}
    set checks 0
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^(failures|unknown_outputs) = (\d+)$} $line -> name value]} {
            if {[dict exists $counts $name]} {
                error "$name is printed twice"
            }
            dict set counts $name $value
        } elseif {[regexp {^FAIL [0-9.]+ ns: } $line]} {
            lappend fail_lines $line
        } elseif {[regexp {^UNKNOWN [0-9.]+ ns: } $line]} {
            lappend unknown_lines $line
        } elseif {[regexp {^info [0-9.]+ ns: } $line]} {
            lappend notes $line
        } elseif {[regexp {^ok [0-9.]+ ns: } $line]} {
            incr checks
        } else {
            error "unexpected line in the bench's log: $line"
        }
    }
    foreach {name lines} [list failures $fail_lines unknown_outputs $unknown_lines] {
        if {![dict exists $counts $name]} {
            error "the bench's log has no $name count"
        }
        if {[dict get $counts $name] != [llength $lines]} {
            error "$name = [dict get $counts $name] but the log holds [llength $lines] such lines"
        }
    }
    if {$checks == 0 && [llength $fail_lines] == 0} {
        error "the bench's log holds no check"
    }
    dict create failures [dict get $counts failures] unknown_outputs [dict get $counts unknown_outputs] \
        notes [concat $notes $fail_lines $unknown_lines]
}

proc seqbench::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; run this bench through signoff"
    }
    set dir $::env(SIGNOFF_DIR)
    file mkdir $dir
    set image [file join $dir seqbench.vvp]
    file delete $image

    run iverilog [file join $dir compile.log] iverilog -g2012 -o $image {*}[sources]
    set result [parse [run vvp [file join $dir seqbench.log] vvp -n $image]]
    foreach line [dict get $result notes] {
        puts "note: $line"
    }
    puts "failures = [dict get $result failures]"
    puts "unknown_outputs = [dict get $result unknown_outputs]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {seqbench::main} message]} {
        puts "error: $message"
        exit 1
    }
}
