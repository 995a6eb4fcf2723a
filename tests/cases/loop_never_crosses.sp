loop: a loop gain that never falls to 0 dB in the swept range
Cx loop_x 0 1p
E1 a 0 loop_x 0 -1000
R1 a loop_y 1
Vprobe loop_x loop_y dc 0 ac 0
Iprobe 0 loop_y dc 0 ac 0
.control
set num_threads=1
op
.include ../../benches/measure/loopgain.ctl
.include ../../benches/measure/margins.ctl
.endc
.end
