supplies: output peak and supply current through supply sequences
.include ../spice/arireg.spice
.param t_ramp=3u t_dip=9u t_stop=16u
.csparam t_stop={t_stop}

* shared reference, clock and reset of the running cases
Vref vref_source 0 0.6
Rref vref_source vref 1k
Vclk clk_source 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
Rclk clk_source clk 100
Vrst rst_source 0 pwl(0 0 200n 0 201n {vddl})
Rrst rst_source rst_n 100
Ven en_source 0 pwl(0 0 300n 0 301n {vddl})
Ren en_source en 100

* logic supply absent at the highest supply, every core input low
Vdd_absent vdd_absent 0 pwl(0 0 {t_ramp} 3.6)
Vddl_absent vddl_absent 0 0
Rlow_absent low_absent 0 100
Xabsent vdd_absent vddl_absent 0 vref low_absent low_absent low_absent vout_absent pg_absent fault_absent arireg

* supply ramp with enable already high
Vdd_ramp vdd_ramp 0 pwl(0 0 {t_ramp} {vdd})
Vddl_ramp vddl_ramp 0 {vddl}
Xramp vdd_ramp vddl_ramp 0 vref en clk rst_n vout_ramp pg_ramp fault_ramp arireg

* supply dip to 1.0 V for 2 us while regulating, 1 us edges
Vdd_dip vdd_dip 0 pwl(0 {vdd} {t_dip} {vdd} {t_dip + 1u} 1.0 {t_dip + 3u} 1.0 {t_dip + 4u} {vdd})
Vddl_dip vddl_dip 0 {vddl}
Xdip vdd_dip vddl_dip 0 vref en clk rst_n vout_dip pg_dip fault_dip arireg

.control
set num_threads=1
save v(vout_absent) v(vout_ramp) v(vout_dip) i(Vdd_absent)
set tran_max = 20n
tran 2n $&t_stop 0 $tran_max

meas tran vout_peak_v max v(vout_absent)
echo "vout_peak_v = $&vout_peak_v"
meas tran vout_peak_v max v(vout_ramp)
echo "vout_peak_v = $&vout_peak_v"
meas tran vout_peak_v max v(vout_dip)
echo "vout_peak_v = $&vout_peak_v"

let window_from = t_stop - 2u
let window_to = t_stop
let window_target = 1
let window_wave = -i(Vdd_absent)
.include measure/window.ctl
let iabsent_ua = window_mean * 1e6
echo "iabsent_ua = $&iabsent_ua"
.endc
.end
