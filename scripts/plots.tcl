# writes the datasheet's curves as small PNG pictures
# usage: tclsh scripts/plots.tcl OUTDIR
# Each curve comes from a project testbench at tt on the extracted core: the
# deck that signoff composed is run once more with a wrdata line added before
# its .endc, and gnuplot draws the written waves.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts files.tcl]
namespace import files::read_file files::write_file

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# the deck of the run, the last attempt where a command bench repeated it
proc run_deck {dir} {
    set attempts [lsort -dictionary [glob -nocomplain -directory $dir attempt*.sp]]
    if {[llength $attempts] > 0} {
        return [lindex $attempts end]
    }
    if {[file exists [file join $dir run.sp]]} {
        return [file join $dir run.sp]
    }
    fail "no deck in $dir"
}

proc with_wrdata {deck data vectors} {
    set out {}
    set added 0
    foreach line [split [read_file $deck] \n] {
        if {!$added && [string trim [string tolower $line]] eq ".endc"} {
            lappend out "wrdata $data $vectors"
            set added 1
        }
        lappend out $line
    }
    if {!$added} {
        fail "no .endc in $deck"
    }
    return [join $out \n]
}

# one testbench at tt through signoff, then its waves
proc waves {name bench at vectors} {
    global root outdir
    set work [file join $root build plots $name]
    file delete -force $work
    set command [list signoff sim signoff/arireg.toml $bench --corner tt --out $work]
    if {$at ne ""} {
        lappend command --at $at
    }
    # signoff sim exits non-zero where a row is missed at the chosen load;
    # the run folder and the second run below show whether the deck ran
    catch {exec {*}$command 2>@1}
    set dirs [glob -nocomplain -type d -directory [file join $work spec $bench] tt*]
    if {[llength $dirs] != 1} {
        fail "expected one run folder of $bench, found [llength $dirs]"
    }
    set dir [lindex $dirs 0]
    set data [file join $dir $name.dat]
    file delete -force $data
    write_file [file join $dir $name.sp] [with_wrdata [run_deck $dir] $data $vectors]
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists [file join $dir .spiceinit]]} {
        file copy $init [file join $dir .spiceinit]
    }
    set ::env(PDK) ihp-sg13g2
    if {[catch {exec sh -c "cd '$dir' && ngspice -b $name.sp" 2>@1} log]} {
        fail "ngspice stopped on the $name deck: [string range $log end-400 end]"
    }
    if {![file exists $data] || [file size $data] == 0} {
        fail "no waves written for $name"
    }
    return $data
}

proc plot {name script} {
    global outdir
    set png [file join $outdir $name.png]
    set header "set terminal pngcairo size 640,400 font 'DejaVu Sans,10'\nset output '$png'\nset grid\n"
    if {[catch {exec gnuplot << "$header$script"} message]} {
        fail "gnuplot failed on $name: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        fail "no picture written for $name"
    }
    puts "wrote $png"
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/plots.tcl OUTDIR"
    exit 2
}
set outdir [file normalize [lindex $argv 0]]
file mkdir $outdir
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed"
}
cd $root

# wake-up at 5 mA
set data [waves wake top iload=0.005 "v(vout) v(pg)"]
plot wake "set title 'Wake-up at 5 mA, tt, extracted core (top)'
set xlabel 'time (us)'
set ylabel 'VOUT (V)'
set y2label 'PG (V)'
set ytics nomirror
set y2tics
plot '$data' using (\$1*1e6):2 with lines lw 2 title 'VOUT', '' using (\$3*1e6):4 axes x1y2 with lines title 'PG'"

# 0 to 5 mA step and release in 100 ns
set data [waves loadstep loadstep "" "v(vout) v(pg)"]
plot loadstep "set title 'Load step 0 to 5 mA and back in 100 ns, tt, extracted core (loadstep)'
set xlabel 'time (us)'
set ylabel 'VOUT (V)'
set y2label 'PG (V)'
set ytics nomirror
set y2tics
set xrange \[8:20\]
plot '$data' using (\$1*1e6):2 with lines lw 2 title 'VOUT', '' using (\$3*1e6):4 axes x1y2 with lines title 'PG'"

# loop gain at 0 and 5 mA
set light [waves loop_0ma loop iload=0 "loop_db loop_deg"]
set full [waves loop_5ma loop iload=0.005 "loop_db loop_deg"]
plot loop "set title 'Loop gain, tt, extracted core (loop)'
set logscale x
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'gain (dB)'
set y2label 'phase (deg)'
set ytics nomirror
set y2tics
set xrange \[100:1e8\]
plot '$light' using 1:2 with lines lw 2 title 'gain, 0 mA', '$full' using 1:2 with lines lw 2 title 'gain, 5 mA', '$light' using 3:4 axes x1y2 with lines dt 2 title 'phase, 0 mA', '$full' using 3:4 axes x1y2 with lines dt 2 title 'phase, 5 mA'"

# error amplifier transconductance against temperature
set data [waves gm gm "" "gm"]
plot gm "set title 'Error amplifier gm, PTAT-biased, tt, extracted core (gm)'
set xlabel 'temperature (C)'
set ylabel 'gm (uS)'
plot '$data' using 1:(\$2*1e6) with linespoints lw 2 title 'gm'"
