top: whole regulator with its sequencer, from enable to power-good and settled
.include ../spice/arireg.spice
.param iload=0
.param t_enable=1u t_stop=11u t_window=1u
.csparam t_enable={t_enable} t_stop={t_stop} t_window={t_window} logic_high={vddl}

* supplies
* ideal sources, because a resistive supply feed stalled ngspice at clock edges
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* system inputs: exact reference behind a resistance, logic from 100 ohm drivers
Vref vref_source 0 0.6
Rref vref_source vref 1k
Vclk clk_source 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
Rclk clk_source clk 100
Vrst rst_source 0 pwl(0 0 200n 0 201n {vddl})
Rrst rst_source rst_n 100
Ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vddl})
Ren en_source en 100

* core load as a conductance, the only ideal element
Gload vout 0 vout 0 {iload / 1.2}

Xdut vdd vddl 0 vref en clk rst_n vout pg fault arireg

.control
set num_threads=1
save v(vout) v(pg) v(fault) i(Vdd) i(Vddl) v(xdut.en_bias_l) v(xdut.en_amp_l) v(xdut.en_pass_l)
set tran_max = 10n
tran 2n $&t_stop 0 $tran_max

* power-good, and the output while it is asserted
let rise_wave = v(pg)
let rise_level = logic_high / 2
.include measure/first_rise.ctl
let pg_us = (rise_time - t_enable) * 1e6
echo "pg_us = $&pg_us"
let pg_high = v(pg) ge logic_high / 2
let vout_pg_min_v = vecmin(pg_high * v(vout) + (1 - pg_high) * 10)
echo "vout_pg_min_v = $&vout_pg_min_v"
if rise_time gt t_stop - t_window
  echo "error: power-good came after the start of the settled window"
  quit 1
end

* wake-up to within 2 % of the final value
let settle_wave = v(vout)
let settle_from = t_enable
let settle_tail = t_window
let settle_band = 0.02
.include measure/settle.ctl
let wake_us = settle_time * 1e6
echo "wake_us = $&wake_us"

* settled window after power-good
let window_from = t_stop - t_window
let window_to = t_stop
let window_target = 1.2
let window_wave = v(vout)
.include measure/window.ctl
echo "vout_error_pct = $&window_error_pct"
let window_wave = -i(Vdd)
.include measure/window.ctl
let iq_ua = window_mean * 1e6
echo "iq_ua = $&iq_ua"

* sequencer and level shifters on the logic supply, clock running
let window_wave = -i(Vddl)
.include measure/window.ctl
let iq_vddl_ua = window_mean * 1e6
echo "iq_vddl_ua = $&iq_vddl_ua"

meas tran vout_peak_v max v(vout)
echo "vout_peak_v = $&vout_peak_v"

* a wake-up within the time-outs never raises FAULT
if vecmax(v(fault)) gt logic_high / 2
  echo "error: FAULT was raised during the wake-up"
  quit 1
end
.include measure/sequence.ctl
.endc
.end
