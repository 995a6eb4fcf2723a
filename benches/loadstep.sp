loadstep: 0 to 5 mA load step and release in 100 ns after power-good
.include ../spice/arireg.spice
.include ../build/sequencer/sequencer_clock.spice
.param t_enable=1u t_edge=100n t_up=10u t_down={t_up + 4u} t_stop={t_down + 6u}
.csparam t_up={t_up} t_down={t_down} t_stop={t_stop} logic_high={vddl}

* supplies
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* system inputs
Vref vref_source 0 0.6
Rref vref_source vref 1k
Aclk [clk] sequencer_clock
Vrst rst_source 0 pwl(0 0 200n 0 201n {vddl})
Rrst rst_source rst_n 100
Ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vddl})
Ren en_source en 100

* core load, the only ideal element
Iload vout 0 pwl(0 0 {t_up} 0 {t_up + t_edge} 5m {t_down} 5m {t_down + t_edge} 0)

Xdut vdd vddl 0 vref en clk rst_n vout pg fault arireg_rtl

.control
set num_threads=1
save v(vout) v(pg) v(fault) v(xdut.en_bias_l) v(xdut.en_amp_l) v(xdut.en_pass_l)
set tran_max = 10n
tran 2n $&t_stop 0 $tran_max

.include measure/sequence.ctl

* the steps mean nothing unless power-good came before them
let rise_wave = v(pg)
let rise_level = logic_high / 2
.include measure/first_rise.ctl
if rise_time gt t_up
  echo "error: power-good was not reached before the load step"
  quit 1
end

* output through the steps, printed for the datasheet
let in_steps = time ge t_up
let vout_step_min_v = vecmin(in_steps * v(vout) + (1 - in_steps) * 10)
let vout_step_max_v = vecmax(in_steps * v(vout) - (1 - in_steps) * 10)
echo "vout_step_min_v = $&vout_step_min_v"
echo "vout_step_max_v = $&vout_step_max_v"
let after_release = time ge t_down
let vout_release_min_v = vecmin(after_release * v(vout) + (1 - after_release) * 10)
echo "vout_release_min_v = $&vout_release_min_v"
let pg_high = v(pg) ge logic_high / 2
let vout_pg_min_v = vecmin(pg_high * v(vout) + (1 - pg_high) * 10)
echo "vout_pg_min_v = $&vout_pg_min_v"

* time that power-good stays asserted with VOUT below 1.14 V, the latency of
* the comparator, the synchroniser and the two-sample filter, after the step
* and after the undershoot that follows the release
let late = in_steps * pg_high * (v(vout) lt 1.14)
unlet late_step_s late_release_s
meas tran late_step_s integ late from=$&t_up to=$&t_down
meas tran late_release_s integ late from=$&t_down to=$&t_stop
set require_vector = late_step_s
.include measure/require.ctl
set require_vector = late_release_s
.include measure/require.ctl
let pg_late_step_us = late_step_s * 1e6
let pg_late_release_us = late_release_s * 1e6
let pg_late_us = (pg_late_step_us ge pg_late_release_us) * pg_late_step_us + (pg_late_step_us lt pg_late_release_us) * pg_late_release_us
echo "pg_late_step_us = $&pg_late_step_us"
echo "pg_late_release_us = $&pg_late_release_us"
echo "pg_late_us = $&pg_late_us"

* power-good must have fallen, be back at the end, and FAULT never raised
if vecmin(in_steps * v(pg) + (1 - in_steps) * 10) gt logic_high / 2
  echo "error: power-good did not fall in the load step"
  quit 1
end
let pg_end = v(pg)[length(time) - 1]
if pg_end lt logic_high / 2
  echo "error: power-good did not return after the load steps"
  quit 1
end
if vecmax(v(fault)) gt logic_high / 2
  echo "error: FAULT was raised"
  quit 1
end
.endc
.end
