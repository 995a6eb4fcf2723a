supplyslew: VDD from 3.6 V to 3.0 V and back at the stated slew of 0.05 V/us, analog blocks with enables high
.include ../spice/ptat_ref.spice
.include ../spice/vdd_monitor.spice
.include ../spice/supply_guard.spice
.include ../spice/ota_p.spice
.include ../spice/pass_stage.spice
.include ../spice/divider.spice
.include ../spice/arireg.spice
.param iload=0
.param slew=0.05e6 v_high=3.6 v_low=3.0 t_flat=5u
.param t_start=15u t_top={t_start + max((v_high - vdd) / slew, 100n)}
.param t_fall={t_top + t_flat} t_bottom={t_fall + (v_high - v_low) / slew}
.param t_rise={t_bottom + t_flat} t_end={t_rise + (v_high - v_low) / slew}
.param t_stop={t_end + t_flat}
.csparam t_start={t_start} t_stop={t_stop}
* 1 TOhm from every node keeps the all-off operating point from going singular
* in the divider's rhigh units
.option method=gear reltol=1e-4 rshunt=1e12

* supply from the corner's VDD to 3.6 V, then the dip; the enables follow the
* supply, as the level shifters' outputs do
Vdd vdd_source 0 pwl(0 {vdd} {t_start} {vdd} {t_top} {v_high} {t_fall} {v_high}
+ {t_bottom} {v_low} {t_rise} {v_low} {t_end} {v_high})
Rdd vdd_source vdd 0.5
Ven_step enable_step 0 pwl(0 0 100n 0 110n 1)
Ben enable_source 0 v = v(enable_step) * v(vdd_source)
Ren enable_source enable 2k
Vref vref_source 0 0.6
Rref vref_source vref 1k

* load sink, the only ideal element: none during start-up, then the load of this run
Iload vout 0 pwl(0 0 5u 0 6u {iload})

Xdut vdd 0 vref enable enable enable vout vfb vfb bias_ok vdd_ok vout_low arireg_analog

.control
set num_threads=1
save v(vout) v(vout_low) v(vdd) v(vdd_ok) v(bias_ok)
tran 10n $&t_stop 0 50n

let in_dip = time ge t_start
let vout_range_min_v = vecmin(in_dip * v(vout) + (1 - in_dip) * 10)
let vout_range_max_v = vecmax(in_dip * v(vout) - (1 - in_dip) * 10)
echo "vout_range_min_v = $&vout_range_min_v"
echo "vout_range_max_v = $&vout_range_max_v"

* within the range the supply monitor must stay high and the comparator low
let vdd_ok_share = vecmin(in_dip * v(vdd_ok) / v(vdd) + (1 - in_dip))
let vout_low_share = vecmax(in_dip * v(vout_low) / v(vdd))
echo "vdd_ok_share = $&vdd_ok_share"
echo "vout_low_share = $&vout_low_share"

* These testbenches leave out the sequencer, which keeps every enable high
* while BIAS_OK and VDD_OK hold, and power-good while the comparator reads
* VOUT good. A run in which any of them changes does not stand for the
* whole regulator.
if vecmin(in_dip * v(bias_ok) / v(vdd) + (1 - in_dip)) lt 0.5
  echo "error: BIAS_OK fell"
  quit 1
end
if vecmin(in_dip * v(vdd_ok) / v(vdd) + (1 - in_dip)) lt 0.5
  echo "error: VDD_OK fell"
  quit 1
end
if vecmax(in_dip * v(vout_low) / v(vdd)) gt 0.5
  echo "error: the comparator read VOUT low"
  quit 1
end
.endc
.end
