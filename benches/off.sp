off: power-down current, asleep with the clock running, then after power-good with the clock stopped
.include ../spice/arireg.spice
.param t_sleep=3u t_enable={t_sleep} t_fall={t_enable + 8.5u} t_clock_stop={t_fall + 50n}
.param t_stop={t_fall + 7u}
.csparam t_sleep={t_sleep} t_fall={t_fall} t_stop={t_stop} logic_high={vddl}

* supplies
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* system inputs; the clock runs while asleep and stops 50 ns after enable falls
Vref vref_source 0 0.6
Rref vref_source vref 1k
Vclk clk_free 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
Bclk clk_source 0 v = time < {t_clock_stop} ? v(clk_free) : 0
Rclk clk_source clk 100
Vrst rst_source 0 pwl(0 0 200n 0 201n {vddl})
Rrst rst_source rst_n 100
Ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vddl} {t_fall} {vddl} {t_fall + 1n} 0)
Ren en_source en 100

Xdut vdd vddl 0 vref en clk rst_n vout pg fault arireg

.control
set num_threads=1
save v(pg) v(vout) i(Vdd) i(Vddl) v(xdut.en_bias_l) v(xdut.en_amp_l) v(xdut.en_pass_l)
set tran_max = 20n
tran 2n $&t_stop 0 $tran_max

.include measure/sequence.ctl

* the second case means nothing unless power-good was reached before enable fell
let rise_wave = v(pg)
let rise_level = logic_high / 2
.include measure/first_rise.ctl
if rise_time gt t_fall
  echo "error: power-good was not reached before enable fell"
  quit 1
end
let pg_before_fall_us = (t_fall - rise_time) * 1e6
echo "pg_before_fall_us = $&pg_before_fall_us"

* asleep from the start, CLK running: the last microsecond before enable
let window_from = t_sleep - 1u
let window_to = t_sleep
let window_target = 1
let window_wave = -i(Vdd) - i(Vddl)
.include measure/window.ctl
let ioff_ua = window_mean * 1e6
echo "ioff_ua = $&ioff_ua"
let window_wave = -i(Vddl)
.include measure/window.ctl
let ioff_vddl_ua = window_mean * 1e6
echo "ioff_vddl_ua = $&ioff_vddl_ua"

* enable fallen after power-good, CLK stopped: the last microsecond of the run
let window_from = t_stop - 1u
let window_to = t_stop
let window_wave = -i(Vdd) - i(Vddl)
.include measure/window.ctl
let ioff_ua = window_mean * 1e6
echo "ioff_ua = $&ioff_ua"
.endc
.end
