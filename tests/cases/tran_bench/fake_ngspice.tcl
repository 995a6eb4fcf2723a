# stands in for ngspice: stops like ngspice at a maximum step of 10n or 7n,
# fails with an error at 3n, and prints figures otherwise
set deck [lindex $argv end]
set channel [open $deck r]
set text [read $channel]
close $channel
regexp {set tran_max = (\S+)} $text -> step
switch -- $step {
    10n - 7n {
        puts "doAnalyses: TRAN:  Timestep too small; time = 1.45e-06, timestep = 1.25e-20: trouble with node \"clk\""
        puts "error: the wave never reaches its level"
        exit 1
    }
    3n {
        puts "Error: unknown subckt: xdut"
        exit 1
    }
    default {
        puts "vout_error_pct = 0.08"
        puts "window_mean         =  1.2e+00 from=  1.0e-05 to=  1.5e-05"
        puts "iq_ua = 54.6"
        exit 0
    }
}
