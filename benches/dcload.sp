dcload: regulated output against load current, analog blocks with enables high
.include ../spice/ptat_ref.spice
.include ../spice/vdd_monitor.spice
.include ../spice/supply_guard.spice
.include ../spice/ota_p.spice
.include ../spice/pass_stage.spice
.include ../spice/divider.spice
.include ../spice/arireg.spice
.param iload=0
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
* would pull the output negative, then the load of this run, 0 mA and 5 mA
Iload vout 0 pwl(0 0 12u 0 13u {iload} 23u {iload} 24u 0 33u 0 34u 5m)

Xdut vdd 0 vref enable enable enable vout vfb vfb bias_ok vdd_ok vout_low arireg_analog

.control
set num_threads=1

* settled values are read off a transient because the operating point of the
* enabled regulator fails to converge for some corners and mismatch samples
save v(vout) v(vfb)
tran 10n 43u 0 50n

let window_target = 1.2
let window_wave = v(vout)
let window_from = 20u
let window_to = 23u
.include measure/window.ctl
let vout_here = window_mean
let window_wave = v(vfb) / v(vout)
.include measure/window.ctl
let ratio_here = window_mean
echo "vout = $&vout_here"
echo "vfb_ratio = $&ratio_here"

* load regulation from 0 to 5 mA
let window_wave = v(vout)
let window_from = 30u
let window_to = 33u
.include measure/window.ctl
let vout_0ma = window_mean
let window_from = 40u
let window_to = 43u
.include measure/window.ctl
let vout_5ma = window_mean
let load_reg_mv = 1000 * abs(vout_0ma - vout_5ma)
echo "load_reg_mv = $&load_reg_mv"
.endc
.end
