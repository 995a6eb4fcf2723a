first rise: a wave that never reaches its level
V1 in 0 pwl(0 0 1u 0 2u 0.4)
R1 in 0 1k
.control
set num_threads=1
tran 10n 5u
let rise_wave = v(in)
let rise_level = 0.5
.include ../../benches/measure/first_rise.ctl
echo "half_us = $&rise_time"
.endc
.end
