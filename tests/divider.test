package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts divider.tcl]

proc resistor_lines {text} {
    lsearch -all -inline -regexp [split $text \n] {^XR}
}

test divider-units {one resistor a unit, all of one size} -body {
    set lines [resistor_lines [divider::netlist 114 {VFB 57 VPG 60 VTAP3 76} 7u 1.68u]]
    set sizes [lsort -unique [lmap line $lines {lindex [regexp -inline {w=\S+ l=\S+} $line] 0}]]
    list [llength $lines] $sizes
} -result {114 {{w=7u l=1.68u}}}

test divider-taps {each tap sits exactly its count of units above VSS} -body {
    set text [divider::netlist 114 {VFB 57 VPG 60 VTAP3 76} 7u 1.68u]
    set below {}
    foreach name {VFB VPG VTAP3 VOUT} {
        set line [lsearch -inline -regexp [split $text \n] "^XR\\d+ $name "]
        lappend below [string range [lindex $line 0] 2 end]
    }
    set below
} -result {57 60 76 114}

test divider-chain {the string runs unbroken from VSS to VOUT} -body {
    set node VSS
    set lines [resistor_lines [divider::netlist 10 {A 3 B 7} 7u 1u]]
    foreach line $lines {
        if {[lindex $line 2] ne $node} {
            error "break at $line"
        }
        set node [lindex $line 1]
    }
    set node
} -result VOUT

test divider-ports {taps become ports in the order given} -body {
    lsearch -inline -regexp [split [divider::netlist 10 {B 7 A 3} 7u 1u] \n] {^\.subckt}
} -result {.subckt divider VOUT VSS B A}

test divider-tap-range {a tap at either end is refused} -body {
    divider::netlist 10 {A 10} 7u 1u
} -returnCodes error -result {tap A at 10 is outside 1..9}

test divider-tap-zero {a tap at VSS is refused} -body {
    divider::netlist 10 {A 0} 7u 1u
} -returnCodes error -result {tap A at 0 is outside 1..9}

test divider-tap-twice {two taps on one node are refused} -body {
    divider::netlist 10 {A 4 B 4} 7u 1u
} -returnCodes error -result {two taps at unit 4}

test divider-tap-garbled {a tap that is not a count is refused} -body {
    divider::netlist 10 {A 4.5} 7u 1u
} -returnCodes error -result {tap A at 4.5 is outside 1..9}

test divider-committed {the committed netlist is the one the script types out} -body {
    set root [file join [file dirname [file normalize [info script]]] ..]
    set handle [open [file join $root spice divider.spice]]
    set committed [read $handle]
    close $handle
    expr {$committed eq [divider::netlist $divider::units $divider::taps $divider::width $divider::length]}
} -result 1

cleanupTests
