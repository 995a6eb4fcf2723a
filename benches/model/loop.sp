model loop: regulation loop gain of the analog blocks at 5 mA, broken at the feedback node
.param load_current=5m
.option method=gear reltol=1e-4 gminsteps=100

* supplies and enables, enables through the level shifters' output resistance
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 0.5
Ven enable_source 0 {vdd}
Ren enable_source enable 2k
Vref vref_source 0 0.6
Rref vref_source vref 1k

* ideal above 1.0 V, folding back to a resistor below it so that the
* operating-point search from zero does not pull VOUT below ground
Bload vout 0 i={load_current} * min(1, max(0, v(vout)))

* break between the divider tap and the amplifier input
Vprobe loop_x loop_y dc 0 ac 0
Iprobe 0 loop_y dc 0 ac 0
Xref vdd 0 enable ibias_ea ibias_pg bias_ok ptat_ref
Xmon vdd 0 enable vref vdd_ok vdd_monitor
Xamp vdd 0 enable loop_x vref gate ibias_ea ota_p
Xpass vdd 0 enable enable bias_ok vdd_ok gate vout pass_stage
Xdiv vout 0 loop_y vpg vtap3 divider
Xcmp vdd 0 enable vref vpg vout_low ibias_pg ota_p

.nodeset v(vout)=1.2 v(loop_x)=0.6 v(loop_y)=0.6
+ v(xref.pbias)={vdd-0.9} v(xref.nbias)=0.6 v(gate)={vdd - 0.8 - 100 * load_current}
+ v(xref.sense)={vdd-0.1} v(xref.sense_gate)=0.58
+ v(vdd_ok)={vdd} v(xmon.n2)=0 v(xmon.ref_n)=0 v(xmon.ok_n)=0

.control
set num_threads=1
op
echo "vout_dc = $&v(vout)"
.include ../measure/loopgain.ctl
.include ../measure/margins.ctl
.endc
.end
