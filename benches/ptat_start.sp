ptat_start: reference start-up from enable, loaded by the amplifier's bias diodes
.include ../spice/ptat_ref.spice
.param t_enable=2u t_stop=30u
.csparam t_enable={t_enable} t_stop={t_stop}
.option method=gear reltol=1e-4 abstol=1e-13

Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 10
Ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable + 3n} {vdd})
Ren en_source en 100

Xref vdd 0 en ea pg ok ptat_ref
Vsense ea ea_load 0
Xload_ea ea_load ea_load 0 0 sg13_hv_nmos w=2u l=4u ng=1
Xload_pg pg pg 0 0 sg13_hv_nmos w=2u l=4u ng=1
Xload_ok ok 0 cparasitic c=20f

.control
set num_threads=1
save i(Vsense) v(ok) v(vdd)
tran 2n $&t_stop 0 0.2u

* timed from enable at half swing to the current within 10 % of its final value
* and BIAS_OK high for good; a loop that never starts reads as the rest of the run
let settle_wave = i(Vsense)
let settle_from = t_enable + 1.5n
let settle_tail = 10u
let settle_band = 0.1
.include measure/settle.ctl
let ok_low = (v(ok) lt 0.5 * v(vdd)) * (time ge settle_from)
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
.endc
.end
