dcload: regulated output against load current, analog blocks with enables high
.include ../spice/ptat_ref.spice
.include ../spice/vdd_monitor.spice
.include ../spice/supply_guard.spice
.include ../spice/ota_p.spice
.include ../spice/pass_stage.spice
.include ../spice/divider.spice
.include ../spice/arireg.spice
* 1 TOhm from every node keeps the all-off operating point from going singular
* in the divider's rhigh units
.option method=gear reltol=1e-4 rshunt=1e12

* supplies and enables; everything starts off, so the operating point is trivial
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 0.5
Ven enable_source 0 pwl(0 0 100n 0 110n {vdd})
Ren enable_source enable 2k
Vref vref_source 0 0.6
Rref vref_source vref 1k

* load sink, the only ideal element: none during start-up, because a sink at 0 V
* would pull the output negative, then 0 mA and 5 mA, each settled in its window
.param t_zero=7u t_ramp=2u t_five=13u t_window=1u
.csparam t_zero={t_zero} t_five={t_five} t_window={t_window} t_stop={t_five + t_window}
Iload vout 0 pwl(0 0 {t_zero + t_window} 0 {t_zero + t_window + t_ramp} 5m)

Xdut vdd 0 vref enable enable enable vout vfb vfb bias_ok vdd_ok vout_low arireg_analog

.control
set num_threads=1

* settled values are read off a transient because the operating point of the
* enabled regulator fails to converge for some corners and mismatch samples
save v(vout) v(vfb)
tran 10n $&t_stop 0 50n

* 0 mA window after start-up, then the 5 mA window after the ramp
let window_target = 1.2
let window_wave = v(vout)
let window_from = t_zero
let window_to = t_zero + t_window
.include measure/window.ctl
let vout_0ma = window_mean
let window_from = t_five
let window_to = t_five + t_window
.include measure/window.ctl
let vout_5ma = window_mean
echo "vout_0ma = $&vout_0ma"
echo "vout_5ma = $&vout_5ma"

* divider ratio in both windows
let window_wave = v(vfb) / v(vout)
let window_from = t_zero
let window_to = t_zero + t_window
.include measure/window.ctl
let vfb_ratio_0ma = window_mean
let window_from = t_five
let window_to = t_five + t_window
.include measure/window.ctl
let vfb_ratio_5ma = window_mean
echo "vfb_ratio_0ma = $&vfb_ratio_0ma"
echo "vfb_ratio_5ma = $&vfb_ratio_5ma"

* load regulation from 0 to 5 mA
let load_reg_mv = 1000 * abs(vout_0ma - vout_5ma)
echo "load_reg_mv = $&load_reg_mv"
.endc
.end
