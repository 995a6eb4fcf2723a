dip: analog supply ramped from 0 V in 3 us with enable high, then a fall below the monitor's trip and on to 1.0 V, and a return in 1 us
.include ../spice/arireg.spice
.include ../build/sequencer/sequencer_clock.spice
.param iload=0
.param t_ramp=3u t_dip=11.5u slew=0.05e6 v_trip=2.64 t_hold=2u t_edge=1u t_low=2u v_floor=1.0
.param t_fall={(vdd - v_trip) / slew}
.param t_deep={t_dip + t_fall + t_hold}
.param t_back={t_deep + 2 * t_edge + t_low} t_stop={t_back + 9u}
.csparam t_dip={t_dip} t_deep={t_deep} t_stop={t_stop} logic_high={vddl}

* The supply ramps up with EN already high. After power-good it falls at the
* stated 0.05 V/us to 2.64 V, at least 0.1 V below the monitor's falling trip
* and stays there for 2 us, as a dip that only just leaves the range. It then
* falls fast to 1.0 V, where power-good is already low, and returns in 1 us.
Vdd vdd 0 pwl(0 0 {t_ramp} {vdd} {t_dip} {vdd} {t_dip + t_fall} {v_trip} {t_deep} {v_trip}
+ {t_deep + t_edge} {v_floor} {t_deep + t_edge + t_low} {v_floor} {t_back} {vdd})
Vddl vddl 0 {vddl}

* system inputs, enable high from 0.3 us
Vref vref_source 0 0.6
Rref vref_source vref 1k
Aclk [clk] sequencer_clock
Vrst rst_source 0 pwl(0 0 200n 0 201n {vddl})
Rrst rst_source rst_n 100
Ven en_source 0 pwl(0 0 300n 0 301n {vddl})
Ren en_source en 100

* core load as a conductance, the only ideal element
Gload vout 0 vout 0 {iload / 1.2}

Xdut vdd vddl 0 vref en clk rst_n vout pg fault arireg_rtl

.control
set num_threads=1
save v(vout) v(pg) v(fault) v(vdd) v(xdut.vdd_ok) v(xdut.en_bias_l) v(xdut.en_amp_l) v(xdut.en_pass_l)
set tran_max = 10n
tran 2n $&t_stop 0 $tran_max

* the bias time-out runs only while VDD is in range, so FAULT stays low
if vecmax(v(fault)) gt logic_high / 2
  echo "error: FAULT was raised"
  quit 1
end
.include measure/sequence.ctl

* the ramp, up to the dip
let before = time lt t_dip
let vout_ramp_peak_v = vecmax(before * v(vout))
echo "vout_ramp_peak_v = $&vout_ramp_peak_v"
let pg_high = v(pg) ge logic_high / 2
if vecmax(before * pg_high) eq 0
  echo "error: power-good was not reached before the dip"
  quit 1
end

* the fall must cross the monitor's trip and drop power-good
let after = 1 - before
let ok_low = (v(xdut.vdd_ok) lt v(vdd) / 2) * after
if vecmax(ok_low) eq 0
  echo "error: the supply monitor did not trip in the dip"
  quit 1
end
let ok_margin = v(xdut.vdd_ok) - v(vdd) / 2
meas tran vdd_trip_v find v(vdd) when ok_margin=0 fall=1 td=$&t_dip
echo "vdd_trip_v = $&vdd_trip_v"
if vecmin(after * v(pg) + before * 10) gt logic_high / 2
  echo "error: power-good did not fall in the dip"
  quit 1
end
if pg_high[length(time) - 1] eq 0
  echo "error: power-good did not return after the dip"
  quit 1
end

* peaks while just below the trip, and over the whole dip and return
let shallow = after * (time lt t_deep)
let vout_trip_peak_v = vecmax(shallow * v(vout))
echo "vout_trip_peak_v = $&vout_trip_peak_v"
let vout_peak_v = vecmax(after * v(vout))
echo "vout_peak_v = $&vout_peak_v"

* lowest output while power-good is asserted, ramp and dip
let vout_pg_min_v = vecmin(pg_high * v(vout) + (1 - pg_high) * 10)
echo "vout_pg_min_v = $&vout_pg_min_v"
.endc
.end
