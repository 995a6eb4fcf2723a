package require tcltest

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tcltest-[pid]]
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch {*}$argv

# a run that finds no test file counts as failed
if {[llength [glob -nocomplain -directory $here *.test]] == 0} {
    puts "no test files in $here"
    exit 1
}

set failed [tcltest::runAllTests]
file delete -force $scratch
exit $failed
