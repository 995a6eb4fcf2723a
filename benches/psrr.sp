psrr: supply rejection at 100 kHz, analog blocks with enables high
.include ../spice/ptat_ref.spice
.include ../spice/vdd_monitor.spice
.include ../spice/ota_p.spice
.include ../spice/pass_stage.spice
.include ../spice/divider.spice
.include ../spice/arireg.spice
.param iload=0
.csparam iload_target={iload}
.option method=gear reltol=1e-4 gminsteps=100

* supply with the ripple, enables from the same supply
Vdd vdd_source 0 dc {vdd} ac 1
Rdd vdd_source vdd 0.5
Ren vdd enable 2k
Vref vref_source 0 0.6
Rref vref_source vref 1k

* load sink, the only ideal element
Iload vout 0 {iload}

Xdut vdd 0 vref enable enable enable vout vfb vfb bias_ok vdd_ok vout_low arireg_analog

* starting guess, near the solution at every corner; with it and 100 gmin
* steps the operating point converges at every corner and load, at some only
* through ngspice's transient fallback
.nodeset v(vout)=1.2 v(vfb)=0.6
+ v(xdut.xref.pbias)={vdd-0.9} v(xdut.xref.nbias)=0.6 v(xdut.gate)={vdd - 0.8 - 100 * iload}
+ v(xdut.xref.sense)={vdd-0.1} v(xdut.xref.sense_gate)=0.58
+ v(vdd_ok)={vdd}

.control
set num_threads=1

* the load's operating point is reached in steps from 0 mA, where it always
* converges, each step starting from the solution of the one before
alter Iload dc=0
op
foreach share 0.25 0.5 0.75 1
  let iload_step = iload_target * $share
  alter Iload dc=$&iload_step
  op
end
echo "vout_dc = $&v(vout)"
ac dec 20 1k 10meg
let psrr_curve = -db(v(vout) / v(vdd_source))
meas ac psrr_db find psrr_curve at=100k
echo "psrr_db = $&psrr_db"
.endc
.end
