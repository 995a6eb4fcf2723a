gm: error amplifier transconductance over -20 to 105 C, biased by ptat_ref
.include ../spice/ptat_ref.spice
.include ../spice/ota_p.spice
.param step=1m
.csparam step={step}
.option method=gear reltol=1e-4

Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 10
Ren vdd en 100

Xref vdd 0 en ibias ibias_pg bias_ok ptat_ref
Vsense_bias ibias ibias_amp 0
Xload_pg ibias_pg ibias_pg 0 0 sg13_hv_nmos w=2u l=4u ng=1
Xload_ok bias_ok 0 cparasitic c=20f

* inputs at 0.6 V, the non-inverting one moved by +-step
Vinp inp_source 0 0.6
Rinp inp_source inp 1k
Vinn inn_source 0 0.6
Rinn inn_source inn 1k

* output held near the regulating gate voltage
Vhold hold_source 0 {vdd - 1.0}
Rhold out hold_source 10k

Xamp vdd 0 en inp inn out ibias_amp ota_p

.control
set num_threads=1
save i(Vhold) i(Vsense_bias) v(out)

alter Vinp dc = 0.6 + step
dc temp -20 105 5
set high_plot = $curplot
alter Vinp dc = 0.6 - step
dc temp -20 105 5

* both sweeps must have found the running reference, never its off state
let bias_low = vecmin(i(Vsense_bias))
let bias_high_low = vecmin({$high_plot}.i(Vsense_bias))
if bias_low lt 0.3u or bias_high_low lt 0.3u
  echo "error: the reference is not running at every temperature"
  quit 1
end

let gm = abs({$high_plot}.i(Vhold) - i(Vhold)) / (2 * step)
let gm_ratio = vecmax(gm) / vecmin(gm)
let gm_low_us = gm[0] * 1e6
let gm_high_us = gm[length(gm) - 1] * 1e6
let ibias_low_ua = i(Vsense_bias)[0] * 1e6
let ibias_high_ua = i(Vsense_bias)[length(gm) - 1] * 1e6
echo "gm_low_us = $&gm_low_us"
echo "gm_high_us = $&gm_high_us"
echo "ibias_low_ua = $&ibias_low_ua"
echo "ibias_high_ua = $&ibias_high_ua"
echo "gm_ratio = $&gm_ratio"
.endc
.end
