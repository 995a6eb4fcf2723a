model supply: supply current of the analog blocks at 0 mA, enabled and powered down
.option method=gear reltol=1e-4 gminsteps=100

Vref vref_source 0 0.6
Rref vref_source vref 1k

* enabled, no load
Vdd_on vdd_on 0 {vdd}
Ren_on vdd_on enable_on 2k
Xref_on vdd_on 0 enable_on ibias_ea_on ibias_pg_on bias_ok_on ptat_ref
Xmon_on vdd_on 0 enable_on vref vdd_ok_on vdd_monitor
Xamp_on vdd_on 0 enable_on vfb_on vref gate_on ibias_ea_on ota_p
Xpass_on vdd_on 0 enable_on enable_on bias_ok_on vdd_ok_on gate_on vout_on pass_stage
Xdiv_on vout_on 0 vfb_on vpg_on vtap3_on divider
Xcmp_on vdd_on 0 enable_on vref vpg_on vout_low_on ibias_pg_on ota_p

* every enable low
Vdd_off vdd_off 0 {vdd}
Xref_off vdd_off 0 0 ibias_ea_off ibias_pg_off bias_ok_off ptat_ref
Xmon_off vdd_off 0 0 vref vdd_ok_off vdd_monitor
Xamp_off vdd_off 0 0 vfb_off vref gate_off ibias_ea_off ota_p
Xpass_off vdd_off 0 0 0 bias_ok_off vdd_ok_off gate_off vout_off pass_stage
Xdiv_off vout_off 0 vfb_off vpg_off vtap3_off divider
Xcmp_off vdd_off 0 0 vref vpg_off vout_low_off ibias_pg_off ota_p

.nodeset v(vout_on)=1.2 v(vfb_on)=0.6
+ v(xref_on.pbias)={vdd-0.9} v(xref_on.nbias)=0.6 v(gate_on)={vdd - 0.8}
+ v(xref_on.sense)={vdd-0.1} v(xref_on.sense_gate)=0.58
+ v(vdd_ok_on)={vdd} v(xmon_on.n2)=0 v(xmon_on.ref_n)=0 v(xmon_on.ok_n)=0

.control
set num_threads=1
op
let i_on_ua = -i(Vdd_on) * 1e6
let i_off_ua = -i(Vdd_off) * 1e6
echo "vout_on = $&v(vout_on)"
echo "i_quiescent_ua = $&i_on_ua"
echo "i_power_down_ua = $&i_off_ua"
.endc
.end
