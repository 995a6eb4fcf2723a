loadslew: 0 to 5 mA load ramps at the stated slew of 0.05 mA/us, analog blocks with enables high
.include ../spice/ptat_ref.spice
.include ../spice/vdd_monitor.spice
.include ../spice/supply_guard.spice
.include ../spice/ota_p.spice
.include ../spice/pass_stage.spice
.include ../spice/divider.spice
.include ../spice/arireg.spice
.param t_up=15u t_ramp=100u t_hold=10u
.param t_down={t_up + t_ramp + t_hold} t_stop={t_down + t_ramp + t_hold}
.csparam t_up={t_up} t_stop={t_stop}
* 1 TOhm from every node keeps the all-off operating point from going singular
* in the divider's rhigh units
.option method=gear reltol=1e-4 rshunt=1e12

* supplies and enables, the enables through the level shifters' output resistance
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 0.5
Ven enable_source 0 pwl(0 0 100n 0 110n {vdd})
Ren enable_source enable 2k
Vref vref_source 0 0.6
Rref vref_source vref 1k

* core load, the only ideal element
Iload vout 0 pwl(0 0 {t_up} 0 {t_up + t_ramp} 5m {t_down} 5m {t_down + t_ramp} 0)

Xdut vdd 0 vref enable enable enable vout vfb vfb bias_ok vdd_ok vout_low arireg_analog

.control
set num_threads=1
save v(vout) v(vout_low) v(vdd) v(vdd_ok) v(bias_ok)
tran 10n $&t_stop 0 50n

let in_ramps = time ge t_up
let vout_ramp_min_v = vecmin(in_ramps * v(vout) + (1 - in_ramps) * 10)
let vout_ramp_max_v = vecmax(in_ramps * v(vout) - (1 - in_ramps) * 10)
echo "vout_ramp_min_v = $&vout_ramp_min_v"
echo "vout_ramp_max_v = $&vout_ramp_max_v"

* the comparator's output through the ramps, as a share of VDD: power-good
* holds while it stays low
let vout_low_share = vecmax(in_ramps * v(vout_low) / v(vdd))
echo "vout_low_share = $&vout_low_share"

* These testbenches leave out the sequencer, which keeps every enable high
* while BIAS_OK and VDD_OK hold, and power-good while the comparator reads
* VOUT good. A run in which any of them changes does not stand for the
* whole regulator.
if vecmin(in_ramps * v(bias_ok) / v(vdd) + (1 - in_ramps)) lt 0.5
  echo "error: BIAS_OK fell"
  quit 1
end
if vecmin(in_ramps * v(vdd_ok) / v(vdd) + (1 - in_ramps)) lt 0.5
  echo "error: VDD_OK fell"
  quit 1
end
if vecmax(in_ramps * v(vout_low) / v(vdd)) gt 0.5
  echo "error: the comparator read VOUT low"
  quit 1
end
.endc
.end
