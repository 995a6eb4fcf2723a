monitor: supply monitor from enable, slow trips, fast edges, a dip to 0.5 V and a ramp from 0 V with enable following the supply, and a missing or low reference
.param t_enable=1u t_ramp=3u v_top=3.0 v_low=2.5 v_high=3.1 v_step=2.55 v_dip=0.5 slow=0.01 fast=2
.param t_top={t_ramp + max(vdd - v_top, 0.002) / fast * 1u}
.param t_low={t_top + (v_top - v_low) / slow * 1u}
.param t_high={t_low + (v_high - v_low) / slow * 1u}
.param t_back={t_high + max(abs(vdd - v_high), 0.002) / fast * 1u}
.param t_edge={t_back + 1u}
.param t_step={t_edge + (vdd - v_step) / fast * 1u}
.param t_dip={t_step + 1.5u}
.param t_dip_low={t_dip + (v_step - v_dip) / fast * 1u}
.param t_dip_end={t_dip_low + 1u}
.param t_dip_high={t_dip_end + (vdd - v_dip) / fast * 1u}
.param v_ref=0.6 v_ref_missing=0.25 v_ref_held=0.24 ref_slew=0.1
.param t_ref_fall={t_dip_high + 2u}
.param t_ref_gone={t_ref_fall + v_ref / ref_slew * 1u}
.param t_off={t_ref_gone + 0.5u}
.param t_on={t_off + 1u}
.param t_ref_rise={t_on + 1.5u}
.param t_ref_hold={t_ref_rise + v_ref_held / ref_slew * 1u}
.param t_off_held={t_ref_hold + 0.5u}
.param t_on_held={t_off_held + 1u}
.param t_ref_resume={t_on_held + 1.5u}
.param t_ref_back={t_ref_resume + (v_ref - v_ref_held) / ref_slew * 1u}
.param t_stop={t_ref_back + 1u}
.param t_power=3u t_power_stop={t_power + 1.5u}
.param power_up=0 keep={1 - power_up}
.csparam t_enable={t_enable} t_ramp={t_ramp} t_top={t_top} t_low={t_low} t_high={t_high}
.csparam t_edge={t_edge} t_dip_end={t_dip_end} t_stop={t_stop} supply={vdd}
.csparam t_ref_fall={t_ref_fall} t_off={t_off} t_on={t_on}
.csparam t_off_held={t_off_held} t_on_held={t_on_held} t_ref_resume={t_ref_resume}
.csparam v_ref_missing={v_ref_missing} t_power_stop={t_power_stop}

* supply with slow ramps at 10 mV/us for the trips, then 2 V/us edges
* the second run (power_up=1) zeroes this source and ramps its partner from 0 V in 3 us instead
Vmain vdd_source vdd_power pwl(0 {vdd * keep} {t_ramp} {vdd * keep} {t_top} {v_top * keep} {t_low} {v_low * keep}
+ {t_high} {v_high * keep} {t_back} {vdd * keep} {t_edge} {vdd * keep} {t_step} {v_step * keep} {t_dip} {v_step * keep}
+ {t_dip_low} {v_dip * keep} {t_dip_end} {v_dip * keep} {t_dip_high} {vdd * keep})
Vpower vdd_power 0 pwl(0 0 {t_power} {vdd * power_up})
Rdd vdd_source vdd_sense 10
Vdd vdd vdd_sense 0

* enable low for the first microsecond and twice while the reference is missing, otherwise a copy of the supply
Ven_step en_step 0 pwl(0 {power_up} {t_enable} {power_up} {t_enable + 3n} 1 {t_off} 1 {t_off + 3n} {power_up}
+ {t_on} {power_up} {t_on + 3n} 1 {t_off_held} 1 {t_off_held + 3n} {power_up} {t_on_held} {power_up} {t_on_held + 3n} 1)
Ben en_source 0 v = v(en_step) * v(vdd_source)
Ren en_source en 100

* reference falling to 0 V at 0.1 V/us after the dip, held there, then back with a pause just below the missing level
Vref vref_source 0 pwl(0 {v_ref} {t_ref_fall} {v_ref} {t_ref_gone} 0 {t_ref_rise} 0 {t_ref_hold} {v_ref_held}
+ {t_ref_resume} {v_ref_held} {t_ref_back} {v_ref})
Rref vref_source vref 1k

Xdut vdd 0 en vref vdd_ok vdd_monitor
Xload vdd_ok 0 cparasitic c=5f

.control
set num_threads=1
save v(vdd) v(en) v(vref) v(vdd_ok) i(Vdd)
tran 1n $&t_stop 0 10n

let ok_margin = v(vdd_ok) - v(vdd) / 2

* start-up from the enable edge
unlet enable_time ok_time
let enable_level = supply / 2
meas tran enable_time when v(en)=$&enable_level rise=1
meas tran ok_time when ok_margin=0 rise=1 from=$&t_enable to=$&t_ramp
set require_vector = enable_time
.include measure/require.ctl
set require_vector = ok_time
.include measure/require.ctl
let start_us = (ok_time - enable_time) * 1e6
echo "start_us = $&start_us"

* supply current in the last half microsecond before the ramps
unlet iq_mean
let iq_from = t_ramp - 0.5u
meas tran iq_mean avg i(Vdd) from=$&iq_from to=$&t_ramp
set require_vector = iq_mean
.include measure/require.ctl
let iq_ua = -iq_mean * 1e6
echo "iq_ua = $&iq_ua"

* trips on the slow ramps
unlet fall_found rise_found
meas tran fall_found find v(vdd) when ok_margin=0 fall=1 from=$&t_top to=$&t_low
meas tran rise_found find v(vdd) when ok_margin=0 rise=1 from=$&t_low to=$&t_high
set require_vector = fall_found
.include measure/require.ctl
set require_vector = rise_found
.include measure/require.ctl
let vdd_fall_v = fall_found
let vdd_rise_v = rise_found
echo "vdd_fall_v = $&vdd_fall_v"
echo "vdd_rise_v = $&vdd_rise_v"

* delay on the fast edges, from the supply passing the slow trip to vdd_ok at half supply
unlet edge_fall_time ok_fall_time edge_rise_time ok_rise_time
meas tran edge_fall_time when v(vdd)=$&vdd_fall_v fall=1 from=$&t_edge
meas tran ok_fall_time when ok_margin=0 fall=1 from=$&t_edge
meas tran edge_rise_time when v(vdd)=$&vdd_rise_v rise=1 from=$&t_dip_end
meas tran ok_rise_time when ok_margin=0 rise=1 from=$&t_dip_end
set require_vector = edge_fall_time
.include measure/require.ctl
set require_vector = ok_fall_time
.include measure/require.ctl
set require_vector = edge_rise_time
.include measure/require.ctl
set require_vector = ok_rise_time
.include measure/require.ctl
let fall_delay_ns = (ok_fall_time - edge_fall_time) * 1e9
let rise_delay_ns = (ok_rise_time - edge_rise_time) * 1e9
echo "fall_delay_ns = $&fall_delay_ns"
echo "rise_delay_ns = $&rise_delay_ns"

* vdd_ok while disabled or below 2.5 V
let disabled = (time lt t_enable) + (time ge t_off) * (time lt t_on) + (time ge t_off_held) * (time lt t_on_held)
let unsafe = (disabled + (v(vdd) lt 2.5)) gt 0
let ok_low_max_v = vecmax(unsafe * v(vdd_ok))
echo "ok_low_max_v = $&ok_low_max_v"

* leakage while disabled
unlet ioff_mean
let ioff_from = t_enable - 0.5u
meas tran ioff_mean avg i(Vdd) from=$&ioff_from to=$&t_enable
set require_vector = ioff_mean
.include measure/require.ctl
let ioff_ua = -ioff_mean * 1e6
echo "ioff_ua = $&ioff_ua"

* reference at which vdd_ok falls and is released
unlet lost_found release_found
meas tran lost_found find v(vref) when ok_margin=0 fall=1 from=$&t_ref_fall to=$&t_off
meas tran release_found find v(vref) when ok_margin=0 rise=1 from=$&t_ref_resume to=$&t_stop
set require_vector = lost_found
.include measure/require.ctl
set require_vector = release_found
.include measure/require.ctl
let vref_lost_v = lost_found
let vref_release_v = release_found
echo "vref_lost_v = $&vref_lost_v"
echo "vref_release_v = $&vref_release_v"

* vdd_ok while the reference is missing, through its fall and two enables
let missing = (time gt t_ref_fall) * (v(vref) lt v_ref_missing)
let ok_vref_low_max_v = vecmax(missing * v(vdd_ok))
echo "ok_vref_low_max_v = $&ok_vref_low_max_v"

* vdd_ok from the enable with the reference held below its missing level
let held = (time ge t_on_held) * (time lt t_ref_resume)
let ok_vref_enable_max_v = vecmax(held * v(vdd_ok))
echo "ok_vref_enable_max_v = $&ok_vref_enable_max_v"

* edges of vdd_ok over the time points, so that chatter at any trip shows
let ok_high = ok_margin gt 0
let edge_last = length(ok_high) - 1
let edge_prev = edge_last - 1
let ok_before = ok_high[0,$&edge_prev]
let ok_after = ok_high[1,$&edge_last]
let main_edges = floor(mean(abs(ok_after - ok_before)) * edge_last + 0.5)
set require_vector = main_edges
.include measure/require.ctl
set main_edges = $&main_edges

* supply ramp from 0 V with enable following it
alterparam power_up=1
reset
save v(vdd) v(vdd_ok)
tran 1n $&t_power_stop 0 10n

let power_margin = v(vdd_ok) - v(vdd) / 2
let power_low = v(vdd) lt 2.5
let ramp_ok_max_v = vecmax(power_low * v(vdd_ok))
echo "ramp_ok_max_v = $&ramp_ok_max_v"

unlet power_rise_found
meas tran power_rise_found find v(vdd) when power_margin=0 rise=1
set require_vector = power_rise_found
.include measure/require.ctl
let ramp_rise_v = power_rise_found
echo "ramp_rise_v = $&ramp_rise_v"

let power_high = power_margin gt 0
let edge_last = length(power_high) - 1
let edge_prev = edge_last - 1
let power_before = power_high[0,$&edge_prev]
let power_after = power_high[1,$&edge_last]
let ok_edges = $main_edges + floor(mean(abs(power_after - power_before)) * edge_last + 0.5)
set require_vector = ok_edges
.include measure/require.ctl
echo "ok_edges = $&ok_edges"
.endc
.end
