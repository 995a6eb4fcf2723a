namespace eval model_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable top_steps {10n 7n 5n 3n 2n}
    variable top_options {gmin=1e-10 rshunt=1e12}
    variable top_swap arireg=arireg_rtl
    variable top_replace {{Vclk=Aclk [clk] sequencer_clock} Rclk=}
    variable clock_model [file join $root build sequencer sequencer_clock.spice]
    variable load 0.005
}

source [file join $model_bench::root scripts settle.tcl]
source [file join $model_bench::root scripts files.tcl]
namespace eval model_bench {
    namespace import ::files::read_file ::files::write_file
}

proc model_bench::env {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# block decks: the run's models and cells go after the title line, and
# relative includes become absolute
proc model_bench::compose {template header netlist} {
    set lines [split [string trimright [read_file $template] \n] \n]
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^(\s*\.include\s+)(\S+)\s*$} $line -> head path]
                && [file pathtype $path] ne "absolute"} {
            set line "$head[file normalize [file join [file dirname $template] $path]]"
        }
        lappend out $line
    }
    return "[join $out \n]\n"
}

# name = value lines of a log
proc model_bench::figures {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {[dict exists $found $name]} {
                error "$name is printed twice"
            }
            dict set found $name $value
        }
    }
    return $found
}

proc model_bench::figure {found name what} {
    if {![dict exists $found $name]} {
        error "$what printed no $name"
    }
    set value [dict get $found $name]
    if {![settle::is_number $value]} {
        error "$what printed $name = $value, not a number"
    }
    return $value
}

# runs benches/model/NAME.sp in the run's folder and returns its log
proc model_bench::ngspice {dir name} {
    variable root
    set deck [file join $dir $name.sp]
    write_file $deck [compose [file join $root benches model $name.sp] \
        [env SIGNOFF_HEADER] [env SIGNOFF_NETLIST]]
    set log_path [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck >& $log_path} message]
    cd $here
    set log [expr {[file exists $log_path] ? [read_file $log_path] : ""}]
    if {$status} {
        error "ngspice failed on $name.sp: $message (log in $name.log)"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M|timestep too small} $line]} {
            error "ngspice failed on $name.sp: [string trim $line] (log in $name.log)"
        }
    }
    return $log
}

proc model_bench::column {data index} {
    set columns [dict get $data columns]
    if {$index < 0 || $index >= [llength $columns]} {
        error "the wave file has [llength $columns] vectors, no vector [expr {$index + 1}]"
    }
    lindex $columns $index
}

# a wave from the first time after `from` on
proc model_bench::wave_after {times values from} {
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time > $from} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }
    list $kept_times $kept_values
}

# reference and monitor start-up from the enable edge, static monitor trips
proc model_bench::measure_start {dir vdd} {
    foreach {name deck file} {T_BIAS reference reference.dat T_MONITOR monitor monitor_start.dat} {
        ngspice $dir $deck
        set data [settle::read_wrdata [file join $dir $file]]
        set times [dict get $data time]
        set enable [settle::edge_time $times [column $data 0] [expr {$vdd / 2}]]
        lassign [wave_after $times [column $data 1] $enable] times ok
        dict set result $name [expr {[settle::edge_time $times $ok [expr {$vdd / 2}]] - $enable}]
    }

    foreach {name file} {VDD_FALL monitor_fall.dat VDD_RISE monitor_rise.dat} {
        set data [settle::read_wrdata [file join $dir $file]]
        set sweep [dict get $data time]
        set supply [column $data 0]
        set margin [lmap value [column $data 1] half $supply {expr {$value - $half / 2}}]
        set at [settle::edge_time $sweep $margin 0]
        dict set result $name [settle::value_at $sweep $supply $at]
    }
    return $result
}

# amplifier transconductance at the balance point and its current with the
# feedback input at 0 V, as at the start of a wake-up
proc model_bench::measure_amplifier {dir} {
    ngspice $dir amplifier
    set data [settle::read_wrdata [file join $dir amplifier.dat]]
    set sweep [dict get $data time]
    set output [column $data 0]
    foreach bias [column $data 1] {
        if {abs($bias) < 0.3e-6} {
            error "the reference is not running in the amplifier sweep ([expr {abs($bias) * 1e6}] uA)"
        }
    }
    set high [settle::value_at $sweep $output 0.61]
    set low [settle::value_at $sweep $output 0.59]
    dict set result GM_EA [expr {abs($high - $low) / 0.02}]
    dict set result I_EA_MAX [expr {abs([lindex $output 0])}]
    return $result
}

proc model_bench::measure_divider {dir} {
    set found [figures [ngspice $dir divider]]
    dict set result DIVIDER_RATIO [figure $found divider_ratio divider.sp]
    dict set result R_DIVIDER [expr {[figure $found r_divider_kohm divider.sp] * 1e3}]
    dict set result V_PG_LOW [expr {0.6 / [figure $found pg_ratio divider.sp]}]
    return $result
}

# source-gate voltage at the bleed current alone and with 5 mA on top, and
# the capacitances at the gate and the output
proc model_bench::measure_pass {dir vdd bleed} {
    variable load
    set found [figures [ngspice $dir pass]]
    set data [settle::read_wrdata [file join $dir pass_current.dat]]
    set gate [dict get $data time]
    set current [column $data 0]
    dict set result V_GATE_0MA [expr {$vdd - [settle::edge_time $gate $current $bleed]}]
    dict set result V_GATE_5MA [expr {$vdd - [settle::edge_time $gate $current [expr {$bleed + $load}]]}]

    set miller [figure $found c_miller_pf pass.sp]
    dict set result C_MILLER [expr {$miller * 1e-12}]
    dict set result C_GATE [expr {([figure $found c_gate_node_pf pass.sp] - $miller) * 1e-12}]
    dict set result C_OUT [expr {([figure $found c_out_node_pf pass.sp] - $miller) * 1e-12}]
    foreach name {C_MILLER C_GATE C_OUT} {
        if {[dict get $result $name] <= 0} {
            error "pass.sp gave $name = [dict get $result $name] F, not a capacitance"
        }
    }
    return $result
}

proc model_bench::measure_loop {dir} {
    set found [figures [ngspice $dir loop]]
    dict set result F_UNITY [figure $found ugf_hz loop.sp]
    dict set result PHASE_MARGIN [figure $found pm_deg loop.sp]
    return $result
}

# delay from the divider tap crossing VREF to the comparator's level-shifted
# output falling to half of VDDL
proc model_bench::measure_comparator {dir vddl} {
    ngspice $dir comparator
    set data [settle::read_wrdata [file join $dir comparator.dat]]
    set times [dict get $data time]
    set crossing [settle::edge_time $times [column $data 0] 0]
    lassign [wave_after $times [column $data 1] $crossing] times low
    dict set result T_COMPARATOR [expr {[settle::edge_time $times $low [expr {$vddl / 2}]] - $crossing}]
    return $result
}

proc model_bench::measure_supply {dir} {
    set found [figures [ngspice $dir supply]]
    set vout [figure $found vout_on supply.sp]
    if {abs($vout - 1.2) > 0.1} {
        error "the enabled blocks settled at VOUT = $vout V in supply.sp, not near 1.2 V"
    }
    dict set result I_QUIESCENT [expr {[figure $found i_quiescent_ua supply.sp] * 1e-6}]
    dict set result I_POWER_DOWN [expr {[figure $found i_power_down_ua supply.sp] * 1e-6}]
    return $result
}

# testbench of the model, timed as benches/top.sp: clock edges at 50 ns
# and every 50 ns after, reset released at 200 ns, EN at 1 us, 5 mA at
# 1.2 V as a conductance, 14 us in all
proc model_bench::testbench {parameters vdd vddl wave} {
    variable load
    set overrides [join [lmap {name value} $parameters {format ".%s(%.9g)" $name $value}] ",\n    "]
    return [string map [list @OVERRIDES@ $overrides @VDD@ $vdd @VDDL@ $vddl @LOAD@ $load @WAVE@ $wave] {`timescale 1ns / 1ps

// generated by benches/model.tcl
module model_wake;
  real vdd = @VDD@, vddl = @VDDL@, vss = 0.0, vref = 0.6, iload, vout;
  logic en = 0, clk = 0, rst_n = 0;
  wire pg, fault;
  integer wave;

  arireg_model #(
    @OVERRIDES@
  ) dut (
    .VDD(vdd), .VDDL(vddl), .VSS(vss), .VREF(vref), .EN(en), .CLK(clk), .RST_N(rst_n),
    .ILOAD(iload), .VOUT(vout), .PG(pg), .FAULT(fault)
  );

  always @(vout) iload = @LOAD@ * vout / 1.2;

  initial begin
    #50.5;
    forever begin
      clk = 1;
      #50 clk = 0;
      #50;
    end
  end

  initial begin
    #200.5 rst_n = 1;
    #800 en = 1;
  end

  initial begin
    wave = $fopen("@WAVE@", "w");
    repeat (1401) begin
      $fdisplay(wave, "%.9e %.9e", $realtime * 1e-9, vout);
      #10;
    end
    $fclose(wave);
    $display("pg = %b", pg);
    $display("fault = %b", fault);
    $finish;
  end
endmodule
}]
}

proc model_bench::cell_models {} {
    set folder [file join [env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set files [list [file join $folder sg13g2_stdcell.v] [file join $folder sg13g2_udp.v]]
    foreach file $files {
        if {![file exists $file]} {
            error "missing cell models $file"
        }
    }
    return $files
}

# the model's wake-up: EN rising to VOUT within 2 % of its mean over the last 3 us
proc model_bench::model_wake {dir parameters vdd vddl} {
    variable root
    set wave [file join $dir model_wave.dat]
    set bench [file join $dir model_wake.sv]
    write_file $bench [testbench $parameters $vdd $vddl $wave]
    set image [file join $dir model_wake.vvp]
    if {[catch {exec iverilog -g2012 -o $image $bench [file join $root model arireg_model.sv] \
            [file join $root rtl sequencer.sv] {*}[cell_models] >& [file join $dir iverilog.log]} message]} {
        error "iverilog failed: $message (log in iverilog.log)"
    }
    set log_path [file join $dir vvp.log]
    if {[catch {exec vvp -n $image >& $log_path} message]} {
        error "vvp failed: $message (log in vvp.log)"
    }
    set log [read_file $log_path]
    if {![regexp -line {^pg = 1$} $log] || ![regexp -line {^fault = 0$} $log]} {
        error "the model did not reach power-good without FAULT (log in vvp.log)"
    }
    set data [settle::read_wrdata $wave]
    settle::settling_time [dict get $data time] [column $data 0] 1e-6 0.02 3e-6
}

# the whole regulator's wake-up at 5 mA, benches/top.sp with the sequencer's
# RTL through scripts/tran_bench.tcl in a folder of its own, with the load
# set after the run's header
# top keeps its analog clock for the gates. Here the RTL's digital clock
# takes the place of that source and its resistor.
proc model_bench::top_run {top_dir header} {
    variable root
    variable load
    variable top_steps
    variable top_options
    variable top_swap
    variable top_replace
    variable clock_model
    if {![file exists $clock_model]} {
        error "missing $clock_model, the RTL's clock; run make build"
    }
    set command [list env SIGNOFF_DIR=$top_dir SIGNOFF_HEADER=$header \
        tclsh [file join $root scripts tran_bench.tcl] --options $top_options --swap $top_swap]
    foreach replacement $top_replace {
        lappend command --replace $replacement
    }
    lappend command [file join $root benches top.sp] {*}$top_steps
    set header_text ".include [env SIGNOFF_HEADER]\n.include $clock_model\n.param iload=$load\n"
    list $command $header_text
}

# the transistor wake-up starts before the block simulations and runs beside
# them, so the bench takes two cores for its first minute
proc model_bench::start_transistors {dir} {
    set top_dir [file join $dir top]
    file mkdir $top_dir
    set header [file join $top_dir header.spice]
    lassign [top_run $top_dir $header] command header_text
    write_file $header $header_text
    open "|$command 2>@1" r
}

# the transistor run and the ngspice it started, by their ids
proc model_bench::stop_tree {process} {
    catch {
        foreach child [exec pgrep -P $process] {
            stop_tree $child
        }
    }
    catch {exec kill $process}
}

proc model_bench::finish_transistors {channel} {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        error "the transistor wake-up failed: [string trim $output] $message"
    }
    set wake {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^note: } $line]} {
            continue
        }
        if {[regexp {^error} $line]} {
            error "the transistor wake-up failed: $line"
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![settle::is_number $value]} {
            error "unparsed line from the transistor wake-up: $line"
        }
        if {$name eq "wake_us"} {
            set wake $value
        }
    }
    if {$wake eq ""} {
        error "the transistor wake-up printed no wake_us"
    }
    return $wake
}

# the model's parameters from the block simulations at the run's corner
proc model_bench::measure_parameters {dir vdd vddl} {
    set parameters [measure_divider $dir]
    set bleed [expr {1.2 / [dict get $parameters R_DIVIDER]}]
    dict merge $parameters \
        [measure_start $dir $vdd] \
        [measure_amplifier $dir] \
        [measure_pass $dir $vdd $bleed] \
        [measure_loop $dir] \
        [measure_comparator $dir $vddl] \
        [measure_supply $dir]
}

# with --parameters only the block simulations run and their figures are
# printed; without it the model's and the transistors' wake-ups follow
proc model_bench::main {{arguments {}}} {
    if {$arguments ni {{} --parameters}} {
        error "usage: model.tcl ?--parameters?"
    }
    set dir [file normalize [env SIGNOFF_DIR]]
    set vdd [env SIGNOFF_VDD]
    set vddl [env SIGNOFF_VDDL]
    if {$arguments eq "--parameters"} {
        print_parameters [measure_parameters $dir $vdd $vddl]
        return
    }
    set channel [start_transistors $dir]

    if {[catch {
        set parameters [measure_parameters $dir $vdd $vddl]
        set model_wake [model_wake $dir $parameters $vdd $vddl]
    } message options]} {
        foreach process [pid $channel] {
            stop_tree $process
        }
        catch {close $channel}
        return -options $options $message
    }
    set transistor_wake [finish_transistors $channel]
    print_parameters $parameters
    set model_us [expr {$model_wake * 1e6}]
    puts [format "model_wake_us = %.6g" $model_us]
    puts [format "transistor_wake_us = %.6g" $transistor_wake]
    puts [format "wake_error_pct = %.6g" [expr {abs($model_us - $transistor_wake) / $transistor_wake * 100}]]
}

proc model_bench::print_parameters {parameters} {
    set scale {T_BIAS 1e6 T_MONITOR 1e6 VDD_FALL 1 VDD_RISE 1 GM_EA 1e6 I_EA_MAX 1e6
        C_MILLER 1e12 C_GATE 1e12 F_UNITY 1 PHASE_MARGIN 1 V_GATE_0MA 1 V_GATE_5MA 1
        DIVIDER_RATIO 1 R_DIVIDER 1e-3 C_OUT 1e12 V_PG_LOW 1 T_COMPARATOR 1e6
        I_QUIESCENT 1e6 I_POWER_DOWN 1e6}
    set names {T_BIAS model_t_bias_us T_MONITOR model_t_monitor_us VDD_FALL model_vdd_fall_v
        VDD_RISE model_vdd_rise_v GM_EA model_gm_ea_us I_EA_MAX model_i_ea_max_ua
        C_MILLER model_c_miller_pf C_GATE model_c_gate_pf F_UNITY model_f_unity_hz
        PHASE_MARGIN model_phase_margin_deg V_GATE_0MA model_v_gate_0ma_v
        V_GATE_5MA model_v_gate_5ma_v DIVIDER_RATIO model_divider_ratio
        R_DIVIDER model_r_divider_kohm C_OUT model_c_out_pf V_PG_LOW model_v_pg_low_v
        T_COMPARATOR model_t_comparator_us I_QUIESCENT model_i_quiescent_ua
        I_POWER_DOWN model_i_power_down_ua}
    foreach {name figure} $names {
        puts [format "%s = %.6g" $figure [expr {[dict get $parameters $name] * [dict get $scale $name]}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_bench::main $argv} message]} {
        puts "error: $message"
        exit 1
    }
}
