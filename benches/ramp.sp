ramp: analog supply ramped from 0 V in 3 us with enable already high
.include ../spice/arireg.spice
.param t_ramp=3u t_stop=12u
.csparam t_stop={t_stop} logic_high={vddl}

Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Vddl vddl 0 {vddl}
Vref vref_source 0 0.6
Rref vref_source vref 1k
Vclk clk_source 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
Rclk clk_source clk 100
Vrst rst_source 0 pwl(0 0 200n 0 201n {vddl})
Rrst rst_source rst_n 100
Ven en_source 0 pwl(0 0 300n 0 301n {vddl})
Ren en_source en 100

Xdut vdd vddl 0 vref en clk rst_n vout pg fault arireg

.control
set num_threads=1
save v(vout) v(pg)
set tran_max = 10n
tran 2n $&t_stop 0 $tran_max

meas tran vout_peak_v max v(vout)
echo "vout_peak_v = $&vout_peak_v"

* a regulator that never starts would pass the peak, so power-good must come
let rise_wave = v(pg)
let rise_level = logic_high / 2
.include measure/first_rise.ctl
.endc
.end
