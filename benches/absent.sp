absent: logic supply absent while the analog supply ramps to 3.6 V, every core input low
.include ../spice/arireg.spice
.param t_ramp=3u t_stop=8u
.csparam t_stop={t_stop}

Vref vref_source 0 0.6
Rref vref_source vref 1k
Vdd vdd 0 pwl(0 0 {t_ramp} 3.6)
Vddl vddl 0 0
Rlow low 0 100

Xdut vdd vddl 0 vref low low low vout pg fault arireg_rtl

.control
set num_threads=1
save v(vout) i(Vdd)
set tran_max = 20n
tran 2n $&t_stop 0 $tran_max

meas tran vout_peak_v max v(vout)
echo "vout_peak_v = $&vout_peak_v"

* supply current over the last 2 us
let window_from = t_stop - 2u
let window_to = t_stop
let window_target = 1
let window_wave = -i(Vdd)
.include measure/window.ctl
let iabsent_ua = window_mean * 1e6
echo "iabsent_ua = $&iabsent_ua"
.endc
.end
