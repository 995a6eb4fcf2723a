package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts gate_spice.tcl]
set cases [file join $here cases gate_spice]

proc case {name} {
    return [file join $::cases $name]
}

proc subckt {netlist order} {
    set cells [gate_spice::read_cell_ports [case cells.spice]]
    return [gate_spice::subckt_lines [gate_spice::read_netlist [case $netlist]] $cells $order PWR GND]
}

# cell library
test cell-ports-1 {pin order comes from the .subckt line} -body {
    dict get [gate_spice::read_cell_ports [case cells.spice]] inv_a
} -result {Y A VDD VSS}

test cell-ports-2 {continuation line and upper-case .SUBCKT} -body {
    dict get [gate_spice::read_cell_ports [case cells.spice]] flop_a
} -result {Q CLK D RESET_B VDD VSS}

test cell-ports-3 {parameters are not pins} -body {
    dict get [gate_spice::read_cell_ports [case cells.spice]] tie_a
} -result {L_HI VDD VSS}

test cell-ports-4 {a file without subcircuits fails} -body {
    gate_spice::read_cell_ports [case empty.spice]
} -returnCodes error -match glob -result {no .subckt found in *}

test cell-ports-5 {a missing file fails} -body {
    gate_spice::read_cell_ports [case absent.spice]
} -returnCodes error -match glob -result {couldn't open *}

set kit_spice [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}] \
    ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
testConstraint kit [file exists $kit_spice]

test cell-ports-6 {the kit's flip-flop and tie cell} -constraints kit -body {
    set cells [gate_spice::read_cell_ports $kit_spice]
    list [dict get $cells sg13g2_dfrbpq_1] [dict get $cells sg13g2_tiehi]
} -result {{Q CLK D RESET_B VDD VSS} {L_HI VDD VSS}}

# netlist reader
test netlist-1 {module, ports in declaration order, instances} -body {
    set netlist [gate_spice::read_netlist [case toggle.v]]
    list [dict get $netlist module] [dict get $netlist ports] \
        [llength [dict get $netlist instances]]
} -result {toggle {CLK RST_N Q} 3}

test netlist-2 {escaped names lose the backslash} -body {
    set netlist [gate_spice::read_netlist [case toggle.v]]
    lindex [dict get $netlist instances] 2
} -result {flop_a stage.b {RESET_B RST_N Q Q D {state[1]} CLK CLK}}

test netlist-3 {assign is refused} -body {
    gate_spice::read_netlist [case assign.v]
} -returnCodes error -match glob -result {assign statement in *}

test netlist-4 {buses are refused} -body {
    gate_spice::read_netlist [case bus.v]
} -returnCodes error -match glob -result {bus '*' in *split the nets first}

test netlist-5 {constants are refused} -body {
    gate_spice::read_netlist [case constant.v]
} -returnCodes error -result {not a net name: '1'h0'}

test netlist-6 {a netlist cut short fails} -body {
    gate_spice::read_netlist [case truncated.v]
} -returnCodes error -match glob -result {module toggle in * has no endmodule}

test netlist-7 {garbled text fails} -body {
    gate_spice::read_netlist [case garbled.v]
} -returnCodes error -match glob -result {statement not understood in *}

test netlist-8 {an empty file fails} -setup {
    set path [makeFile {} empty.v]
} -body {
    gate_spice::read_netlist $path
} -cleanup {
    removeFile empty.v
} -returnCodes error -match glob -result {no module in *}

# subcircuit
test subckt-1 {pins in the library's order, supplies by name} -body {
    subckt toggle.v {PWR GND CLK RST_N Q}
} -result [list \
    ".subckt toggle PWR GND CLK RST_N Q" \
    "X_1_ _0_ Q PWR GND inv_a" \
    "X_2_ state_1_ CLK _0_ RST_N PWR GND flop_a" \
    "Xstage_b Q CLK state_1_ RST_N PWR GND flop_a" \
    ".ends toggle"]

test subckt-2 {the requested port order is kept} -body {
    lindex [subckt toggle.v {Q RST_N CLK GND PWR}] 0
} -result {.subckt toggle Q RST_N CLK GND PWR}

test subckt-3 {a port order missing a port fails} -body {
    subckt toggle.v {PWR GND CLK Q}
} -returnCodes error -match glob -result {port order 'PWR GND CLK Q' does not match *}

test subckt-4 {a port order naming a foreign port fails} -body {
    subckt toggle.v {PWR GND CLK RST_N Q EN}
} -returnCodes error -match glob -result {port order * does not match *}

test subckt-5 {a cell outside the library fails} -body {
    subckt unknown_cell.v {PWR GND A Y}
} -returnCodes error -result {cell buf_z of instance _0_ is not in the cell library}

test subckt-6 {an open pin fails} -body {
    subckt open_pin.v {PWR GND CLK Q}
} -returnCodes error -result {pin RESET_B of _0_ (flop_a) is not connected}

test subckt-7 {two nets with one spice name fail} -body {
    subckt clash.v {PWR GND A Y}
} -returnCodes error -result {nets 'n.1' and 'n_1' both become n_1}

test subckt-8 {names that differ only in case fail, because SPICE ignores case} -body {
    subckt case_clash.v {PWR GND CLK BIAS_OK Q}
} -returnCodes error -result {nets 'BIAS_OK' and 'bias_ok' both become bias_ok}

test subckt-9 {a net may not take a supply's name in another case} -body {
    subckt supply_clash.v {PWR GND A Y}
} -returnCodes error -result {nets 'PWR' and 'pwr' both become pwr}

test subckt-10 {a pin the cell does not have fails} -body {
    subckt extra_pin.v {PWR GND A Y}
} -returnCodes error -result {_0_ connects pin B that inv_a does not have}

# whole file
test write-1 {title line first, one X line per cell} -setup {
    set path [makeFile {} toggle.spice]
} -body {
    set count [gate_spice::write [case toggle.v] [case cells.spice] $path \
        {PWR GND CLK RST_N Q} PWR GND "generated by a test"]
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    list $count [lindex $lines 0] [llength [lsearch -all -regexp $lines {^X}]] [lindex $lines end]
} -cleanup {
    removeFile toggle.spice
} -result {3 {* generated by a test} 3 {.ends toggle}}

cleanupTests
