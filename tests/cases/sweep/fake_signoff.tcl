# stands in for signoff sim: bench bias succeeds, broken fails like a deck
# with an unknown subcircuit, silent runs but prints no figure, and slow
# reports how many fake runs overlap with it
lassign $argv command config bench
set options [dict create --at {} -j {} --samples {}]
foreach {option value} [lrange $argv 3 end] {
    dict set options $option $value
}
if {$command ne "sim" || [dict get $options -j] ne "1" || [dict get $options --samples] ne "0"} {
    puts "SIGNOFF ERROR: expected sim with -j 1 and --samples 0: $argv"
    exit 2
}

set corner [dict get $options --corner]
set where $corner
set folder $corner
if {[dict get $options --at] ne ""} {
    lassign [split [dict get $options --at] =] name value
    append where " $name=$value"
    append folder _${name}_$value
}
set out [dict get $options --out]
file delete -force $out
set run [file join $out spec $bench $folder]
file mkdir $run
set log [open [file join $run run.log] w]
puts $log "Circuit: $bench"

switch -- $bench {
    bias {
        puts $log "start_us = 0.31\nibias_ua = 1.0027"
        puts "$bench $where: start_us=0.31, ibias_ua=1.0027"
        puts "row bias_startup, met on the schematic: 0.31 us (at most 2) at $where"
        set status 0
    }
    broken {
        puts $log "Error: unknown subckt: xnone a b nothing"
        puts "$bench $where: ngspice: Error: unknown subckt: xnone a b nothing"
        puts "row probe_broken, not measured: 1 of 1 runs gave no value: at $where"
        set status 1
    }
    silent {
        puts $log "no simulations run!"
        puts "$bench $where: no figure"
        set status 0
    }
    slow {
        set running [file join [file dirname $out] running]
        file mkdir $running
        close [open [file join $running [file tail $out]] w]
        after 500
        puts $log "overlap = [llength [glob -directory $running *]]"
        after 500
        file delete [file join $running [file tail $out]]
        set status 0
    }
}
close $log
puts "Not a sign-off. Schematic of ptat_ref; runs in [file join $out spec]"
exit $status
