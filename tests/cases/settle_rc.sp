settle: first-order step with a known settling time
* tau = 1 us, so 2 % is reached 3.912 us after the step (tau ln 50)
.param rise=1
V1 in 0 pwl(0 0 1u 0 1.001u 1)
R1 in out 1k
C1 out 0 1n
V2 fall_in 0 pwl(0 1 1u 1 1.001u 0.5)
R2 fall_in fall 1k
C2 fall 0 1n
.ic v(out)=0 v(fall)=1
.control
set num_threads=1
tran 5n 30u uic
let settle_from = 1u
let settle_tail = 5u
let settle_band = 0.02
let settle_wave = v(out)
.include ../../benches/measure/settle.ctl
echo "rising_us = $&settle_time"
let settle_wave = v(fall)
.include ../../benches/measure/settle.ctl
echo "falling_us = $&settle_time"
let rise_wave = v(out)
let rise_level = 0.5
.include ../../benches/measure/first_rise.ctl
echo "half_us = $&rise_time"
.endc
.end
