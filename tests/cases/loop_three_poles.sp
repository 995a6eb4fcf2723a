loop: three-pole loop with a known gain and margins
* T(s) = 1000 / ((1 + s/2pi 1k) (1 + s/2pi 1meg) (1 + s/2pi 4meg)), the last pole set by the
* probe's two sides together (r3 against c3 + cx)
Cx loop_x 0 1p
E1 a 0 loop_x 0 -1000
R1 a b 159.155k
C1 b 0 1n
E2 c 0 b 0 1
R2 c d 159.155
C2 d 0 1n
E3 e 0 d 0 1
R3 e loop_y 9.9472k
C3 loop_y 0 3p
Vprobe loop_x loop_y dc 0 ac 0
Iprobe 0 loop_y dc 0 ac 0
.control
set num_threads=1
op
.include ../../benches/measure/loopgain.ctl
.include ../../benches/measure/margins.ctl
.endc
.end
