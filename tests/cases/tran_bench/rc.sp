rc: a deck in the form the whole-regulator benches use
.include ../../../spice/arireg.spice
.param iload=0
V1 in 0 pwl(0 0 1u 0 1.001u 1)
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
set tran_max = 10n
tran 2n 10u 0 $tran_max
.include ../../../benches/measure/window.ctl
.endc
.end
