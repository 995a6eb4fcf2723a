off: power-down current, enable low from the start and enable falling after power-good
.include ../spice/arireg.spice
.param t_enable=1u t_fall=11u t_clock_stop={t_fall + 50n} t_stop={t_fall + 20u}
.csparam t_fall={t_fall} t_stop={t_stop} logic_high={vddl}

* shared reference, clock and reset, the clock stopping 50 ns after enable falls
Vref vref_source 0 0.6
Rref vref_source vref 1k
Vclk clk_free 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
Bclk clk_source 0 v = time < {t_clock_stop} ? v(clk_free) : 0
Rclk clk_source clk 100
Vrst rst_source 0 pwl(0 0 200n 0 201n {vddl})
Rrst rst_source rst_n 100

* sleeping from the start
Vdd_sleep vdd_sleep 0 {vdd}
Vddl_sleep vddl_sleep 0 {vddl}
Ren_sleep en_sleep 0 100
Xsleep vdd_sleep vddl_sleep 0 vref en_sleep clk rst_n vout_sleep pg_sleep fault_sleep arireg

* running to power-good, then enable falls
Vdd_wake vdd_wake 0 {vdd}
Vddl_wake vddl_wake 0 {vddl}
Ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vddl} {t_fall} {vddl} {t_fall + 1n} 0)
Ren en_source en_wake 100
Xwake vdd_wake vddl_wake 0 vref en_wake clk rst_n vout_wake pg_wake fault_wake arireg

.control
set num_threads=1
save v(pg_wake) v(vout_wake) i(Vdd_sleep) i(Vddl_sleep) i(Vdd_wake) i(Vddl_wake)
set tran_max = 20n
tran 2n $&t_stop 0 $tran_max

* the second case means nothing unless power-good was reached before enable fell
let rise_wave = v(pg_wake)
let rise_level = logic_high / 2
.include measure/first_rise.ctl
if rise_time gt t_fall
  echo "error: power-good was not reached before enable fell"
  quit 1
end

* last microsecond of the run, 20 us after enable fell
let window_from = t_stop - 1u
let window_to = t_stop
let window_target = 1
let window_wave = -i(Vdd_sleep) - i(Vddl_sleep)
.include measure/window.ctl
let ioff_ua = window_mean * 1e6
echo "ioff_ua = $&ioff_ua"
let window_wave = -i(Vdd_wake) - i(Vddl_wake)
.include measure/window.ctl
let ioff_ua = window_mean * 1e6
echo "ioff_ua = $&ioff_ua"
.endc
.end
