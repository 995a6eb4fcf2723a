psrr: supply rejection at 100 kHz, analog blocks with enables high
.include ../spice/ptat_ref.spice
.include ../spice/vdd_monitor.spice
.include ../spice/supply_guard.spice
.include ../spice/ota_p.spice
.include ../spice/pass_stage.spice
.include ../spice/divider.spice
.include ../spice/arireg.spice
.param iload=0
.option method=gear reltol=1e-4 gminsteps=100

* supply with the ripple, enables from the same supply
Vdd vdd_source 0 dc {vdd} ac 1
Rdd vdd_source vdd 0.5
Ren vdd enable 2k
Vref vref_source 0 0.6
Rref vref_source vref 1k

* load sink, the only ideal element
* the load current is ideal above 1.0 V and folds back to a resistor below it:
* the operating-point search ramps the supply from zero, and an ideal 5 mA
* sink then pulls vout far below ground; at the regulated 1.2 V the sink is
* ideal and its small-signal conductance is zero
Bload vout 0 i={iload} * min(1, max(0, v(vout)))

Xdut vdd 0 vref enable enable enable vout vfb vfb bias_ok vdd_ok vout_low arireg_analog

* the supply guard's latch has two dc solutions, and here en_pass has never
* been low to clear it as it is in every wake-up; a bench pull-up holds the
* latch clear, so that the operating point is the regulating one
Rguard_clear vdd xdut.xguard.held_n 10k

* the ac run's own operating point carries its vout, as in the loop bench
Vop_unit op_unit 0 dc 0 ac 1
Bop 0 vout_op i=v(vout) * v(op_unit)
Rop vout_op 0 1

* starting guess, near the solution at every corner; with it and 100 gmin
* steps the operating point converges at every corner and load, at some only
* through ngspice's transient fallback. The supply guard's latch holds
* either state with its enable high, so it is started clear.
.nodeset v(vout)=1.2 v(vfb)=0.6
+ v(xdut.xref.pbias)={vdd-0.9} v(xdut.xref.nbias)=0.6 v(xdut.gate)={vdd - 0.8 - 100 * iload}
+ v(xdut.xref.sense)={vdd-0.1} v(xdut.xref.sense_gate)=0.58
+ v(vdd_ok)={vdd} v(xdut.xguard.held_n)={vdd} v(xdut.xguard.held)=0
+ v(xdut.xmon.n2)=0 v(xdut.xmon.ref_n)=0 v(xdut.xmon.ok_n)=0

.control
set num_threads=1

op
echo "vout_dc = $&v(vout)"
ac dec 20 1k 10meg
let op_check_target = 1.2
set op_check_plot = $curplot
.include measure/op_check.ctl
echo "vout_op_v = $&op_check_v"
let psrr_curve = -db(v(vout) / v(vdd_source))
meas ac psrr_db find psrr_curve at=100k
echo "psrr_db = $&psrr_db"
.endc
.end
