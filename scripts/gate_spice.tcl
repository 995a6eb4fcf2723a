namespace eval gate_spice {}

# subcircuit pin orders of a cell library
proc gate_spice::read_cell_ports {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set text [regsub -all {\n\+} $text " "]
    set cells [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            continue
        }
        set ports {}
        foreach word $rest {
            if {[string first = $word] >= 0} {
                break
            }
            lappend ports $word
        }
        dict set cells $name $ports
    }
    if {[dict size $cells] == 0} {
        error "no .subckt found in $path"
    }
    return $cells
}

proc gate_spice::identifier {token} {
    if {[string index $token 0] eq "\\"} {
        return [string range $token 1 end]
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $token]} {
        error "not a net name: '$token'"
    }
    return $token
}

# Only the flat, bit-level output of write_verilog is read. Buses, assign
# statements and constants are refused, because splitnets, insbuf and
# hilomap are expected to have removed them.
proc gate_spice::read_netlist {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set text [regsub -all {/\*.*?\*/} $text ""]
    set text [regsub -all {//[^\n]*} $text ""]
    set text [regsub -all {\(\*.*?\*\)} $text ""]

    set module ""
    set ports {}
    set directions [dict create]
    set instances {}
    set ended 0
    foreach statement [split $text \;] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} {
            continue
        }
        if {$ended} {
            error "text after endmodule in $path: '$statement'"
        }
        if {[regexp {^module (\S+?) ?\((.*)\)$} $statement -> name list]} {
            if {$module ne ""} {
                error "more than one module in $path"
            }
            set module $name
            foreach port [split $list ,] {
                lappend ports [identifier [string trim $port]]
            }
        } elseif {[regexp {^(input|output|inout|wire) (.*)$} $statement -> kind rest]} {
            if {[string match {\[*} $rest]} {
                error "bus '$rest' in $path, split the nets first"
            }
            if {$kind ne "wire"} {
                dict set directions [identifier [string trim $rest]] $kind
            }
        } elseif {[regexp {^assign } $statement]} {
            error "assign statement in $path: '$statement'"
        } elseif {[regexp {^endmodule ?(.*)$} $statement -> rest]} {
            set ended 1
            if {$rest ne ""} {
                error "text after endmodule in $path: '$rest'"
            }
        } elseif {[regexp {^(\S+) (\S+) ?\((.*)\)$} $statement -> cell instance list]} {
            if {$module eq ""} {
                error "instance '$instance' outside a module in $path"
            }
            set pins [dict create]
            foreach connection [split $list ,] {
                set connection [string trim $connection]
                if {![regexp {^\.(\w+) ?\((.*)\)$} $connection -> pin net]} {
                    error "connection '$connection' of $instance in $path"
                }
                set net [string trim $net]
                if {$net eq ""} {
                    continue
                }
                dict set pins $pin [identifier $net]
            }
            lappend instances [list $cell [identifier $instance] $pins]
        } else {
            error "statement not understood in $path: '$statement'"
        }
    }
    if {$module eq ""} {
        error "no module in $path"
    }
    if {!$ended} {
        error "module $module in $path has no endmodule"
    }
    foreach port $ports {
        if {![dict exists $directions $port]} {
            error "port $port of $module has no direction"
        }
    }
    return [dict create module $module ports $ports instances $instances]
}

# Net names keep letters, digits and underscores. Anything else becomes an
# underscore. SPICE ignores case, so names are compared in lower case and
# a clash is an error.
proc gate_spice::spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ clean
    return $clean
}

proc gate_spice::subckt_lines {netlist cell_ports order power ground} {
    set module [dict get $netlist module]
    set ports [dict get $netlist ports]
    if {[lsort [concat $ports [list $power $ground]]] ne [lsort $order]} {
        error "port order '$order' does not match module $module ports '$ports' with $power $ground"
    }

    set seen [dict create]
    foreach port $order {
        set key [string tolower [spice_name $port]]
        if {[dict exists $seen $key]} {
            error "ports '[dict get $seen $key]' and '$port' both become [spice_name $port]"
        }
        dict set seen $key $port
    }
    set lines [list ".subckt $module [join $order]"]
    set instance_names [dict create]
    foreach instance [dict get $netlist instances] {
        lassign $instance cell name pins
        if {![dict exists $cell_ports $cell]} {
            error "cell $cell of instance $name is not in the cell library"
        }
        set instance_name X[spice_name $name]
        set key [string tolower $instance_name]
        if {[dict exists $instance_names $key]} {
            error "instance names clash on $instance_name"
        }
        dict set instance_names $key 1

        set nodes {}
        foreach pin [dict get $cell_ports $cell] {
            if {$pin eq "VDD"} {
                lappend nodes $power
            } elseif {$pin eq "VSS"} {
                lappend nodes $ground
            } elseif {[dict exists $pins $pin]} {
                set net [dict get $pins $pin]
                set node [spice_name $net]
                set key [string tolower $node]
                if {[dict exists $seen $key] && [dict get $seen $key] ne $net} {
                    error "nets '[dict get $seen $key]' and '$net' both become $node"
                }
                dict set seen $key $net
                lappend nodes $node
            } else {
                error "pin $pin of $name ($cell) is not connected"
            }
        }
        foreach pin [dict keys $pins] {
            if {$pin ni [dict get $cell_ports $cell]} {
                error "$name connects pin $pin that $cell does not have"
            }
        }
        lappend lines "$instance_name [join $nodes] $cell"
    }
    lappend lines ".ends $module"
    return $lines
}

proc gate_spice::write {netlist_path library_path spice_path order power ground title} {
    set netlist [read_netlist $netlist_path]
    set cell_ports [read_cell_ports $library_path]
    set lines [subckt_lines $netlist $cell_ports $order $power $ground]

    set channel [open $spice_path w]
    puts $channel "* $title"
    puts $channel [join $lines \n]
    close $channel
    return [llength [dict get $netlist instances]]
}
