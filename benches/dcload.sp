dcload: regulated output against load current, analog blocks with enables high
.include ../spice/ptat_ref.spice
.include ../spice/ota_p.spice
.include ../spice/pass_stage.spice
.include ../spice/divider.spice
.include ../spice/arireg.spice
.param iload=0
.option method=gear reltol=1e-4

* supplies and enables
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 0.5
Ven enable_source 0 {vdd}
Ren enable_source enable 2k
Vref vref_source 0 0.6
Rref vref_source vref 1k

* load sink, the only ideal element
Iload vout 0 {iload}

Xdut vdd 0 vref enable enable enable vout vfb vfb bias_ok vout_low arireg_analog

.control
set num_threads=1
op
let vout = v(vout)
let vfb_ratio = v(vfb) / v(vout)
echo "vout = $&vout"
echo "vfb_ratio = $&vfb_ratio"

* regulation from 0 to 5 mA in one sweep, whatever the load of this run
dc Iload 0 5m 5m
let load_reg_mv = 1000 * abs(v(vout)[0] - v(vout)[1])
echo "load_reg_mv = $&load_reg_mv"
.endc
.end
