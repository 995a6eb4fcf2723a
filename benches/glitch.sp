glitch: whole regulator with its sequencer at 5 mA, two VDD glitches of 30 ns with 10 ns edges after power-good
.include ../spice/arireg.spice
.include ../build/sequencer/sequencer_clock.spice
.param iload=0.005
.param t_enable=1u t_first=10u t_second=19u t_stop=25u
.param t_edge=10n t_low=30n v_below=2.4 v_inside=3.0
.csparam t_enable={t_enable} t_first={t_first} t_second={t_second} t_stop={t_stop} logic_high={vddl}

* supplies, ideal as in top
* The first glitch leaves the range and the second stays inside it, nil at
* 3.0 V. Power-good comes 9.45 us and returns 17.75 us into the run at
* slow_cold, and at fast_hot the second glitch restarts the regulator too,
* which takes 5.15 us of the 6 us left.
Vdd vdd 0 pwl(0 {vdd} {t_first} {vdd} {t_first + t_edge} {v_below}
+ {t_first + t_edge + t_low} {v_below} {t_first + 2 * t_edge + t_low} {vdd}
+ {t_second} {vdd} {t_second + t_edge} {v_inside}
+ {t_second + t_edge + t_low} {v_inside} {t_second + 2 * t_edge + t_low} {vdd})
Vddl vddl 0 {vddl}

* system inputs
Vref vref_source 0 0.6
Rref vref_source vref 1k
Aclk [clk] sequencer_clock
Vrst rst_source 0 pwl(0 0 200n 0 201n {vddl})
Rrst rst_source rst_n 100
Ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vddl})
Ren en_source en 100

* core load as a conductance, the only ideal element
Gload vout 0 vout 0 {iload / 1.2}

Xdut vdd vddl 0 vref en clk rst_n vout pg fault arireg_rtl

.control
set num_threads=1
save v(vout) v(pg) v(fault) v(xdut.en_bias_l) v(xdut.en_amp_l) v(xdut.en_pass_l)
set tran_max = 7n
tran 2n $&t_stop 0 $tran_max

if vecmax(v(fault)) gt logic_high / 2
  echo "error: FAULT was raised"
  quit 1
end
.include measure/sequence.ctl

* power-good through the 100 ns before each glitch
let rise_wave = v(pg)
let rise_level = logic_high / 2
.include measure/first_rise.ctl
let pg_us = (rise_time - t_enable) * 1e6
echo "pg_us = $&pg_us"
let pg_high = v(pg) ge logic_high / 2
let ahead = (time lt t_first) * (time ge t_first - 100n)
if vecmin(ahead * pg_high + (1 - ahead)) eq 0
  echo "error: power-good was not reached before the first glitch"
  quit 1
end
let ahead = (time lt t_second) * (time ge t_second - 100n)
if vecmin(ahead * pg_high + (1 - ahead)) eq 0
  echo "error: power-good was not back before the second glitch"
  quit 1
end
if pg_high[length(time) - 1] eq 0
  echo "error: power-good did not return after the glitches"
  quit 1
end

* highest output from the first glitch on
let glitches = time ge t_first
let vout_peak_v = vecmax(glitches * v(vout))
echo "vout_peak_v = $&vout_peak_v"
let first = glitches * (time lt t_second)
let second = time ge t_second
let vout_first_min_v = vecmin(first * v(vout) + (1 - first) * 10)
let vout_second_min_v = vecmin(second * v(vout) + (1 - second) * 10)
echo "vout_first_min_v = $&vout_first_min_v"
echo "vout_second_min_v = $&vout_second_min_v"

* restart after the first glitch, from the glitch to power-good back
let dropped = first * (1 - pg_high)
if vecmax(dropped) gt 0
  let last_low = vecmax(dropped * vector(length(time)))
  let pg_restart_us = (time[last_low + 1] - t_first) * 1e6
  echo "pg_restart_us = $&pg_restart_us"
end

* time that power-good stays asserted with VOUT below 1.14 V, after each glitch
let late = glitches * pg_high * (v(vout) lt 1.14)
unlet late_first_s late_second_s
meas tran late_first_s integ late from=$&t_first to=$&t_second
meas tran late_second_s integ late from=$&t_second to=$&t_stop
set require_vector = late_first_s
.include measure/require.ctl
set require_vector = late_second_s
.include measure/require.ctl
let pg_late_first_us = late_first_s * 1e6
let pg_late_second_us = late_second_s * 1e6
let pg_late_us = (pg_late_first_us ge pg_late_second_us) * pg_late_first_us + (pg_late_first_us lt pg_late_second_us) * pg_late_second_us
echo "pg_late_first_us = $&pg_late_first_us"
echo "pg_late_second_us = $&pg_late_second_us"
echo "pg_late_us = $&pg_late_us"
.endc
.end
