window: worst deviation picked from either side, in both orders
* peak first: 1.224 then 1.188 (+2 %, -1 %); dip first: 1.176 then 1.212 (-2 %, +1 %)
V1 peak_first 0 pwl(0 1.2 1u 1.2 1.5u 1.224 2u 1.2 3u 1.2 3.5u 1.188 4u 1.2 6u 1.2)
V2 dip_first 0 pwl(0 1.2 1u 1.2 1.5u 1.176 2u 1.2 3u 1.2 3.5u 1.212 4u 1.2 6u 1.2)
R1 peak_first 0 1k
R2 dip_first 0 1k
.control
set num_threads=1
tran 10n 6u
let window_from = 0.5u
let window_to = 5u
let window_target = 1.2
let window_wave = v(peak_first)
.include ../../benches/measure/window.ctl
echo "peak_first_pct = $&window_error_pct"
let window_wave = v(dip_first)
.include ../../benches/measure/window.ctl
echo "dip_first_pct = $&window_error_pct"
.endc
.end
