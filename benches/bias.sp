bias: ptat_ref start-up from enable, from a 1 ms supply ramp and after a 100 ns enable pulse
.include ../spice/ptat_ref.spice
.param t_enable=2u t_pulse=40u t_ramp_start=10u t_ramp=1m
.param t_ramp_top={t_ramp_start + t_ramp}
.param t_ramp_end={t_ramp_top + max(vdd - 3.0, 0.001) * t_ramp / 3.0}
.param t_stop={t_ramp_end + 50u}
.csparam t_enable={t_enable} t_pulse={t_pulse} t_ramp_top={t_ramp_top} t_stop={t_stop}
.option method=gear reltol=1e-4 abstol=1e-13

* enable rising with the supply steady
Vdd_enable vdd_enable_source 0 {vdd}
Rdd_enable vdd_enable_source vdd_enable 10
Ven_enable en_enable_source 0 pwl(0 0 {t_enable} 0 {t_enable + 3n} {vdd})
Ren_enable en_enable_source en_enable 100
Xenable vdd_enable 0 en_enable ea_enable pg_enable ok_enable ptat_ref
Vsense_enable ea_enable ea_enable_load 0
Xload_ea_enable ea_enable_load ea_enable_load 0 0 sg13_hv_nmos w=2u l=4u ng=1
Xload_pg_enable pg_enable pg_enable 0 0 sg13_hv_nmos w=2u l=4u ng=1
Xload_ok_enable ok_enable 0 cparasitic c=20f

* supply ramped from 0 to 3.0 V in 1 ms with enable tied to it, then on to vdd
Vdd_ramp vdd_ramp_source 0 pwl(0 0 {t_ramp_start} 0 {t_ramp_top} 3.0 {t_ramp_end} {vdd})
Rdd_ramp vdd_ramp_source vdd_ramp 10
Ren_ramp vdd_ramp en_ramp 100
Xramp vdd_ramp 0 en_ramp ea_ramp pg_ramp ok_ramp ptat_ref
Vsense_ramp ea_ramp ea_ramp_load 0
Xload_ea_ramp ea_ramp_load ea_ramp_load 0 0 sg13_hv_nmos w=2u l=4u ng=1
Xload_pg_ramp pg_ramp pg_ramp 0 0 sg13_hv_nmos w=2u l=4u ng=1
Xload_ok_ramp ok_ramp 0 cparasitic c=20f

* running from 1 us, then enable low for 100 ns
Vdd_pulse vdd_pulse_source 0 {vdd}
Rdd_pulse vdd_pulse_source vdd_pulse 10
Ven_pulse en_pulse_source 0 pwl(0 0 1u 0 1.003u {vdd} {t_pulse} {vdd} {t_pulse + 3n} 0
+ {t_pulse + 100n} 0 {t_pulse + 103n} {vdd})
Ren_pulse en_pulse_source en_pulse 100
Xpulse vdd_pulse 0 en_pulse ea_pulse pg_pulse ok_pulse ptat_ref
Vsense_pulse ea_pulse ea_pulse_load 0
Xload_ea_pulse ea_pulse_load ea_pulse_load 0 0 sg13_hv_nmos w=2u l=4u ng=1
Xload_pg_pulse pg_pulse pg_pulse 0 0 sg13_hv_nmos w=2u l=4u ng=1
Xload_ok_pulse ok_pulse 0 cparasitic c=20f

.control
set num_threads=1
save i(Vsense_enable) i(Vsense_ramp) i(Vsense_pulse) v(ok_enable) v(ok_ramp) v(ok_pulse)
+ v(vdd_enable) v(vdd_ramp) v(vdd_pulse)
tran 2n $&t_stop 0 0.5u

* edges from which each case is timed: enable at half swing, the ramp at 3.0 V
let from_enable = t_enable + 1.5n
let from_ramp = t_ramp_top
let from_pulse = t_pulse + 101.5n

* the band is 10 % either side of the final current, so the decay of the start-up
* overshoot counts as well as the rise; BIAS_OK must be high from then on too, and a
* loop that never starts reads as the rest of the run
foreach case enable ramp pulse
  let settle_wave = i(Vsense_$case)
  let settle_from = from_$case
  let settle_tail = 20u
  let settle_band = 0.1
  .include measure/settle.ctl
  let ok_low = (v(ok_$case) lt 0.5 * v(vdd_$case)) * (time ge settle_from)
  let ok_time = vecmax(ok_low * time) - settle_from
  let start_time = settle_time
  if ok_time gt start_time
    let start_time = ok_time
  end
  if settle_final lt 0.2e-6
    let start_time = t_stop - settle_from
  end
  let start_us = start_time * 1e6
  let final_ua = settle_final * 1e6
  echo "start_us = $&start_us"
  echo "ibias_ua = $&final_ua"
end
.endc
.end
