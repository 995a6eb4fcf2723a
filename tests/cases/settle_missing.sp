settle: the wave to measure was never made
V1 in 0 pwl(0 0 1u 0 1.001u 1)
R1 in 0 1k
.control
set num_threads=1
tran 10n 10u
let settle_from = 1u
let settle_tail = 2u
let settle_band = 0.02
.include ../../benches/measure/settle.ctl
echo "settle_us = $&settle_time"
.endc
.end
