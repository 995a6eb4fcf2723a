slowramp: analog supply ramped from 0 V to 3.0 V in t_ramp (1 ms unless set) with enable high
.include ../spice/arireg.spice
.include ../build/sequencer/sequencer_clock.spice
.param t_ramp=1m t_settle=15u
.param t_top={t_ramp} t_end={t_top + max(vdd - 3.0, 0.001) * t_ramp / 3.0}
.param t_stop={t_end + t_settle}
.csparam t_top={t_top} t_stop={t_stop} logic_high={vddl} clock_end={sequencer_clock_end}

* supply at 3 V/ms to 3.0 V, then on to the corner's VDD at the same slope
Vdd vdd 0 pwl(0 0 {t_top} 3.0 {t_end} {vdd})
Vddl vddl 0 {vddl}

* system inputs, enable high from the start
Vref vref_source 0 0.6
Rref vref_source vref 1k
Aclk [clk] sequencer_clock
Vrst rst_source 0 pwl(0 0 200n 0 201n {vddl})
Rrst rst_source rst_n 100
Ven en_source 0 pwl(0 0 300n 0 301n {vddl})
Ren en_source en 100

Xdut vdd vddl 0 vref en clk rst_n vout pg fault arireg_rtl

.control
set num_threads=1
save v(vout) v(pg) v(fault) v(vdd)
if t_stop gt clock_end
  echo "error: the run is longer than the sequencer's clock"
  quit 1
end
set tran_max = 20n
tran 2n $&t_stop 0 $tran_max

meas tran vout_peak_v max v(vout)
echo "vout_peak_v = $&vout_peak_v"

* power-good must come, and the supply at which it does is printed
let rise_wave = v(pg)
let rise_level = logic_high / 2
.include measure/first_rise.ctl
unlet vdd_at_pg_v
meas tran vdd_at_pg_v find v(vdd) at=$&rise_time
set require_vector = vdd_at_pg_v
.include measure/require.ctl
echo "vdd_at_pg_v = $&vdd_at_pg_v"

* FAULT, as a fraction of the logic supply
let fault_ratio = vecmax(v(fault)) / logic_high
echo "fault_ratio = $&fault_ratio"
.endc
.end
