package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model_bench]
source [file join $root benches model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc case {name} {
    file join $::cases $name
}

# ngspice stand-in on the PATH, which copies the SOURCE=TARGET pairs of
# FAKE_NGSPICE_FILES into the run's folder, prints FAKE_NGSPICE_LOG and exits
# with FAKE_NGSPICE_STATUS
set fake_bin [makeDirectory fake_bin]
set fake_ngspice [makeFile {#!/bin/sh
for pair in $FAKE_NGSPICE_FILES; do
    cp "${pair%%=*}" "${pair#*=}"
done
cat "$FAKE_NGSPICE_LOG"
exit "${FAKE_NGSPICE_STATUS:-0}"
} ngspice $fake_bin]
file attributes $fake_ngspice -permissions 0755

# files are case names, or CASE=NAME to copy a case under another name
proc fake_ngspice {log {files {}} {status 0}} {
    save_env
    set ::env(PATH) "$::fake_bin:$::env(PATH)"
    set ::env(FAKE_NGSPICE_LOG) [expr {$log eq "" ? "/dev/null" : [case $log]}]
    set pairs {}
    foreach file $files {
        lassign [split $file =] source target
        lappend pairs "[case $source]=[expr {$target eq "" ? $source : $target}]"
    }
    set ::env(FAKE_NGSPICE_FILES) [join $pairs]
    set ::env(FAKE_NGSPICE_STATUS) $status
    set ::env(SIGNOFF_HEADER) /run/header.spice
    set ::env(SIGNOFF_NETLIST) /run/cells.spice
    makeDirectory run[incr ::run_count]
}
set run_count 0

proc save_env {} {
    set ::saved_env [array get ::env]
}

# per name, because the environment stops following ::env once the whole array is unset
proc restore_env {} {
    foreach name [array names ::env] {
        if {![dict exists $::saved_env $name]} {
            unset ::env($name)
        }
    }
    dict for {name value} $::saved_env {
        set ::env($name) $value
    }
}

# transistor wake-up run, as a child that prints text and exits with status
proc transistor_run {text {status 0}} {
    set script [makeFile "puts -nonewline [list $text]\nexit $status\n" transistor[incr ::transistor_count].tcl]
    open "|[list [info nameofexecutable] $script] 2>@1" r
}
set transistor_count 0

# decks

test compose-order {the title stays first, the run's header and netlist follow it} -body {
    lrange [split [model_bench::compose [case template.sp] /run/header.spice /run/cells.spice] \n] 0 2
} -result {{model case: includes of every kind} {.include /run/header.spice} {.include /run/cells.spice}}

test compose-includes {relative includes become absolute, other lines stay as written} -body {
    lrange [split [model_bench::compose [case template.sp] /h /n] \n] 3 end
} -result [list ".include [file join $root tests cases measure settle.ctl]" \
    ".INCLUDE   [file join $cases shared.sp]" \
    {.include /opt/elsewhere/models.lib} {.lib cornerMOSlv.lib mos_tt} {Vdd vdd 0 3.3} \
    {* .include commented.sp} .end {}]

test compose-missing {a missing template fails} -body {
    model_bench::compose [case none.sp] /h /n
} -returnCodes error -match glob -result {couldn't open *none.sp*}

test compose-project {every include of the model decks names a file that exists} -body {
    set missing {}
    foreach template [glob -directory [file join $root benches model] *.sp] {
        foreach line [lrange [split [model_bench::compose $template /run/h /run/n] \n] 3 end] {
            if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path] && ![file isfile $path]} {
                lappend missing "[file tail $template]: $path"
            }
        }
    }
    set missing
} -result {}

# figures

test figures-log {name = value lines of an ngspice log, other lines skipped} -body {
    model_bench::figures [model_bench::read_file [case divider.log]]
} -result {divider_ratio 0.5 pg_ratio 0.526316 r_divider_kohm 240}

test figures-empty {an empty log holds no figure} -body {
    model_bench::figures ""
} -result {}

test figures-twice {a figure printed twice with different values fails} -body {
    model_bench::figures [model_bench::read_file [case divider_twice.log]]
} -returnCodes error -match glob -result {*divider_ratio*twice*}

test figure-value {a figure is returned as printed} -body {
    set found [model_bench::figures [model_bench::read_file [case divider.log]]]
    list [model_bench::figure $found pg_ratio divider.sp] [model_bench::figure $found r_divider_kohm divider.sp]
} -result {0.526316 240}

test figure-missing {a figure the log lacks fails} -body {
    model_bench::figure [model_bench::figures [model_bench::read_file [case divider.log]]] ugf_hz loop.sp
} -returnCodes error -result {loop.sp printed no ugf_hz}

test figure-empty-echo {an echo of a vector ngspice never computed fails} -body {
    set found [model_bench::figures [model_bench::read_file [case divider_missing.log]]]
    model_bench::figure $found pg_ratio divider.sp
} -returnCodes error -result {divider.sp printed no pg_ratio}

test figure-empty-log {an empty log fails} -body {
    model_bench::figure [model_bench::figures ""] vout_on supply.sp
} -returnCodes error -result {supply.sp printed no vout_on}

test figure-truncated {a value cut short fails} -body {
    model_bench::figure [model_bench::figures "pm_deg = 6.95e\n"] pm_deg loop.sp
} -returnCodes error -result {loop.sp printed pm_deg = 6.95e, not a number}

test figure-word {a word in place of a number fails} -body {
    model_bench::figure [model_bench::figures "ugf_hz = failed\n"] ugf_hz loop.sp
} -returnCodes error -result {loop.sp printed ugf_hz = failed, not a number}

test figure-nan {nan fails} -body {
    model_bench::figure [model_bench::figures "c_miller_pf = nan\n"] c_miller_pf pass.sp
} -returnCodes error -result {pass.sp printed c_miller_pf = nan, not a number}

test figure-spacing {a line spaced unlike an echo is not read as the figure} -body {
    model_bench::figure [model_bench::figures "ugf_hz  =  1e6\n"] ugf_hz loop.sp
} -returnCodes error -result {loop.sp printed no ugf_hz}

# waves

test column-index {columns by their index} -body {
    set data [settle::read_wrdata [case amplifier.dat]]
    list [lindex [model_bench::column $data 0] 2] [lindex [model_bench::column $data 1] 2]
} -result {2.00000000e-07 -1.00000000e-06}

test column-missing {a column the file does not hold fails} -body {
    model_bench::column [settle::read_wrdata [case amplifier_one.dat]] 1
} -returnCodes error -match glob -result *

test wave-after {samples after the given time, not at it} -body {
    model_bench::wave_after {0 1 2 3} {5 6 7 8} 1
} -result {{2 3} {7 8}}

test wave-after-before {from before the first sample keeps the whole wave} -body {
    model_bench::wave_after {0 1 2} {5 6 7} -1
} -result {{0 1 2} {5 6 7}}

test wave-after-end {from the last sample on leaves an empty wave, and no edge is found in it} -body {
    lassign [model_bench::wave_after {0 1 2} {0 1 2} 2] times values
    settle::edge_time $times $values 0.5
} -returnCodes error -result {empty wave}

# ngspice runs, with a stand-in for ngspice

test ngspice-log {the log of a clean run is returned, the deck is composed in the run's folder} -setup {
    set dir [fake_ngspice divider.log]
} -body {
    set log [model_bench::ngspice $dir divider]
    set deck [split [model_bench::read_file [file join $dir divider.sp]] \n]
    list [expr {$log eq [model_bench::read_file [case divider.log]]}] [lrange $deck 0 2] \
        [file exists [file join $dir divider.log]]
} -cleanup {
    restore_env
} -result {1 {{model divider: divider ratios and resistance at 1.2 V} {.include /run/header.spice} {.include /run/cells.spice}} 1}

test ngspice-status {a non-zero exit fails} -setup {
    set dir [fake_ngspice divider.log {} 1]
} -body {
    model_bench::ngspice $dir divider
} -cleanup {
    restore_env
} -returnCodes error -result {ngspice failed on divider.sp: child process exited abnormally (log in divider.log)}

test ngspice-error-line {an error line of the deck's own checks fails, though ngspice exits 0} -setup {
    set dir [fake_ngspice loop_error.log]
} -body {
    model_bench::ngspice $dir loop
} -cleanup {
    restore_env
} -returnCodes error -result {ngspice failed on loop.sp: error: loop gain stays above 0 dB up to the last frequency (log in loop.log)}

test ngspice-timestep {timestep too small fails} -setup {
    set dir [fake_ngspice timestep.log]
} -body {
    model_bench::ngspice $dir comparator
} -cleanup {
    restore_env
} -returnCodes error -match glob -result {ngspice failed on comparator.sp: doAnalyses: TRAN:  Timestep too small; * (log in comparator.log)}

test ngspice-no-header {a run outside signoff fails} -setup {
    set dir [fake_ngspice divider.log]
    unset ::env(SIGNOFF_HEADER)
} -body {
    model_bench::ngspice $dir divider
} -cleanup {
    restore_env
} -returnCodes error -result {SIGNOFF_HEADER is not set; run this bench through signoff}

test ngspice-missing {a missing ngspice fails} -setup {
    set dir [fake_ngspice divider.log]
    set ::env(PATH) [makeDirectory empty_bin]
} -body {
    model_bench::ngspice $dir divider
} -cleanup {
    restore_env
} -returnCodes error -match glob -result {ngspice failed on divider.sp: couldn't execute "ngspice"*}

# block measurements, with a stand-in for ngspice

test divider-figures {ratios and resistance of the divider} -setup {
    set dir [fake_ngspice divider.log]
} -body {
    set result [model_bench::measure_divider $dir]
    list [dict get $result DIVIDER_RATIO] [dict get $result R_DIVIDER] [near [dict get $result V_PG_LOW] 1.14 1e-5]
} -cleanup {
    restore_env
} -result {0.5 240000.0 1}

test divider-missing {a figure left empty by ngspice fails} -setup {
    set dir [fake_ngspice divider_missing.log]
} -body {
    model_bench::measure_divider $dir
} -cleanup {
    restore_env
} -returnCodes error -result {divider.sp printed no pg_ratio}

test loop-error {a loop gain that never crosses 0 dB fails} -setup {
    set dir [fake_ngspice loop_error.log]
} -body {
    model_bench::measure_loop $dir
} -cleanup {
    restore_env
} -returnCodes error -match glob -result {ngspice failed on loop.sp: error: loop gain stays above 0 dB*}

test supply-off {blocks that settle far from 1.2 V fail} -setup {
    set dir [fake_ngspice supply_off.log]
} -body {
    model_bench::measure_supply $dir
} -cleanup {
    restore_env
} -returnCodes error -result {the enabled blocks settled at VOUT = 0.0214 V in supply.sp, not near 1.2 V}

test supply-empty {an empty log fails} -setup {
    set dir [fake_ngspice {}]
} -body {
    model_bench::measure_supply $dir
} -cleanup {
    restore_env
} -returnCodes error -result {supply.sp printed no vout_on}

test amplifier-gm {transconductance at the balance point and the current at 0 V} -setup {
    set dir [fake_ngspice {} amplifier.dat]
} -body {
    set result [model_bench::measure_amplifier $dir]
    list [near [dict get $result GM_EA] 2e-5 1e-9] [near [dict get $result I_EA_MAX] 1.2e-5 1e-9]
} -cleanup {
    restore_env
} -result {1 1}

test amplifier-dead-reference {a reference current below 0.3 uA fails} -setup {
    set dir [fake_ngspice {} amplifier_dead.dat=amplifier.dat]
} -body {
    model_bench::measure_amplifier $dir
} -cleanup {
    restore_env
} -returnCodes error -match glob -result {the reference is not running in the amplifier sweep (0.0999* uA)}

test amplifier-no-data {no amplifier.dat fails} -setup {
    set dir [fake_ngspice {}]
} -body {
    model_bench::measure_amplifier $dir
} -cleanup {
    restore_env
} -returnCodes error -match glob -result {no output file *amplifier.dat}

test amplifier-one-vector {a sweep without the reference current fails} -setup {
    set dir [fake_ngspice {} amplifier_one.dat=amplifier.dat]
} -body {
    model_bench::measure_amplifier $dir
} -cleanup {
    restore_env
} -returnCodes error -match glob -result *

test amplifier-late-sweep {a sweep that starts above the balance point fails} -setup {
    set dir [fake_ngspice {} amplifier_late.dat=amplifier.dat]
} -body {
    model_bench::measure_amplifier $dir
} -cleanup {
    restore_env
} -returnCodes error -match glob -result *

test pass-figures {gate voltages at the bleed current and 5 mA, capacitances less the Miller part} -setup {
    set dir [fake_ngspice pass.log pass_current.dat]
} -body {
    set result [model_bench::measure_pass $dir 3.3 5e-6]
    lmap {name value} {V_GATE_0MA 0.305 V_GATE_5MA 1.745 C_MILLER 2e-12 C_GATE 1.5e-12 C_OUT 1e-10} {
        near [dict get $result $name] $value 1e-9
    }
} -cleanup {
    restore_env
} -result {1 1 1 1 1}

test pass-negative {a gate node smaller than the Miller capacitance fails} -setup {
    set dir [fake_ngspice pass_negative.log pass_current.dat]
} -body {
    model_bench::measure_pass $dir 3.3 5e-6
} -cleanup {
    restore_env
} -returnCodes error -match glob -result {pass.sp gave C_GATE = -5*e-13 F, not a capacitance}

test pass-beyond {a load beyond the swept current fails} -setup {
    set dir [fake_ngspice pass.log pass_current.dat]
} -body {
    model_bench::measure_pass $dir 3.3 0.05
} -cleanup {
    restore_env
} -returnCodes error -result {the wave never crosses 0.05}

# transistor wake-up

test transistor-wake {wake_us from the runner's output, notes skipped} -body {
    model_bench::finish_transistors [transistor_run "note: attempt 1, maximum step 10n: ok after 80 s (log in attempt1.log)\nwake_us = 7.49812\niq_ua = 5056.2\ntran_attempts = 1\n"]
} -result 7.49812

test transistor-status {a runner that exits non-zero fails} -body {
    model_bench::finish_transistors [transistor_run "error: ngspice stopped early in all 5 attempts\n" 1]
} -returnCodes error -match glob -result {the transistor wake-up failed: error: ngspice stopped early in all 5 attempts*}

test transistor-error {an error line fails, though the runner exits 0} -body {
    model_bench::finish_transistors [transistor_run "note: attempt 1, maximum step 10n: failed after 3 s\nerror: the simulation failed, see attempt1.log\n"]
} -returnCodes error -result {the transistor wake-up failed: error: the simulation failed, see attempt1.log}

test transistor-empty {no output fails} -body {
    model_bench::finish_transistors [transistor_run ""]
} -returnCodes error -result {the transistor wake-up printed no wake_us}

test transistor-no-wake {output without wake_us fails} -body {
    model_bench::finish_transistors [transistor_run "iq_ua = 5056.2\ntran_attempts = 1\n"]
} -returnCodes error -result {the transistor wake-up printed no wake_us}

test transistor-garbled {an unparsed line fails} -body {
    model_bench::finish_transistors [transistor_run "wake_us = 7.49812\nSegmentation fault\n"]
} -returnCodes error -result {unparsed line from the transistor wake-up: Segmentation fault}

test transistor-truncated {a value cut short fails} -body {
    model_bench::finish_transistors [transistor_run "wake_us = 7.4e"]
} -returnCodes error -result {unparsed line from the transistor wake-up: wake_us = 7.4e}

test top-run {the wake-up runs top with the RTL and its digital clock} -setup {
    save_env
    set ::env(SIGNOFF_HEADER) /run/header.spice
} -body {
    lassign [model_bench::top_run /run/top /run/top/header.spice] command header
    set at [lsearch -exact $command --swap]
    list [lrange $command $at end-6] [split [string trimright $header] \n]
} -cleanup {
    restore_env
} -result [list {--swap arireg=arireg_rtl --replace {Vclk=Aclk [clk] sequencer_clock} --replace Rclk=} \
    [list {.include /run/header.spice} ".include [file join $root build sequencer sequencer_clock.spice]" {.param iload=0.005}]]

test top-run-deck {top.sp takes the swap and the clock, and nothing else of it changes} -setup {
    source [file join $root scripts tran_bench.tcl]
} -body {
    set replacements {}
    foreach replacement $model_bench::top_replace {
        regexp {^(\w+)=(.*)$} $replacement -> name line
        lappend replacements [string tolower $name] $line
    }
    lassign [split $model_bench::top_swap =] from to
    set deck [model_bench::read_file [file join $root benches top.sp]]
    set lines [split [tran_bench::compose $deck [file join $root benches] h n 10n {} {} [list $from $to] $replacements] \n]
    set plain [split [tran_bench::compose $deck [file join $root benches] h n 10n] \n]
    list [lsearch -all -inline -regexp $lines {(?i)clk}] [expr {[llength $plain] - [llength $lines]}]
} -result {{{Aclk [clk] sequencer_clock} {Xdut vdd vddl 0 vref en clk rst_n vout pg fault arireg_rtl}} 1}

test top-run-no-clock {a build without the RTL's clock fails} -setup {
    set saved $model_bench::clock_model
    set model_bench::clock_model /run/none/sequencer_clock.spice
} -body {
    model_bench::top_run /run/top /run/top/header.spice
} -cleanup {
    set model_bench::clock_model $saved
} -returnCodes error -result {missing /run/none/sequencer_clock.spice, the RTL's clock; run make build}

# model testbench and cells

test testbench-text {parameters, supplies, load and wave file go into the testbench} -body {
    set text [model_bench::testbench {GM_EA 2e-05 C_OUT 1.0e-10} 3.3 1.2 /run/model_wave.dat]
    list [regexp {\.GM_EA\(2e-05\),\n    \.C_OUT\(1e-10\)\n} $text] \
        [regexp {real vdd = 3.3, vddl = 1.2, } $text] \
        [regexp {iload = 0.005 \* vout / 1.2;} $text] \
        [regexp {\$fopen\("/run/model_wave.dat", "w"\)} $text] \
        [regexp {@[A-Z]+@} $text]
} -result {1 1 1 1 0}

test cell-models-missing {a kit without the cell models fails} -setup {
    save_env
    set ::env(PDK_ROOT) [makeDirectory no_kit]
} -body {
    model_bench::cell_models
} -cleanup {
    restore_env
} -returnCodes error -match glob -result {missing cell models *no_kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v}

cleanupTests
