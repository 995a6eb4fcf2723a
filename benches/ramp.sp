ramp: analog supply ramped from 0 V in 3 us with enable high, then a dip to just below the monitor's trip
.include ../spice/arireg.spice
.param t_ramp=3u t_edge=1u t_low=2u t_dip=12u v_trip=2.64
.param t_back={t_dip + 2 * t_edge + t_low} t_stop={t_back + 9u}
.csparam t_dip={t_dip} t_stop={t_stop} logic_high={vddl}

* supply: the ramp, then 0.1 V below the monitor's nominal falling trip
* (VREF x 96 / 21) with 1 us edges and 2 us low
Vdd vdd 0 pwl(0 0 {t_ramp} {vdd} {t_dip} {vdd} {t_dip + t_edge} {v_trip}
+ {t_dip + t_edge + t_low} {v_trip} {t_back} {vdd})
Vddl vddl 0 {vddl}

* system inputs, enable high from 0.3 us
Vref vref_source 0 0.6
Rref vref_source vref 1k
Vclk clk_source 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
Rclk clk_source clk 100
Vrst rst_source 0 pwl(0 0 200n 0 201n {vddl})
Rrst rst_source rst_n 100
Ven en_source 0 pwl(0 0 300n 0 301n {vddl})
Ren en_source en 100

Xdut vdd vddl 0 vref en clk rst_n vout pg fault arireg

.control
set num_threads=1
save v(vout) v(pg) v(fault) v(vdd) v(xdut.vdd_ok)
set tran_max = 10n
tran 2n $&t_stop 0 $tran_max

* the bias time-out runs only while VDD is in range, so FAULT stays low
if vecmax(v(fault)) gt logic_high / 2
  echo "error: FAULT was raised"
  quit 1
end

* the ramp: power-good must come before the dip
let before = time lt t_dip
let vout_peak_v = vecmax(before * v(vout))
echo "vout_peak_v = $&vout_peak_v"
let pg_high = v(pg) ge logic_high / 2
if vecmax(before * pg_high) eq 0
  echo "error: power-good was not reached before the dip"
  quit 1
end

* the dip must cross the supply monitor's trip, drop power-good, and power-good
* must come back
let after = 1 - before
let ok_low = (v(xdut.vdd_ok) lt v(vdd) / 2) * after
if vecmax(ok_low) eq 0
  echo "error: the supply monitor did not trip in the dip"
  quit 1
end
let vdd_trip_v = vecmax(ok_low * v(vdd))
echo "vdd_trip_v = $&vdd_trip_v"
if vecmin(after * v(pg) + before * 10) gt logic_high / 2
  echo "error: power-good did not fall in the dip"
  quit 1
end
if pg_high[length(time) - 1] eq 0
  echo "error: power-good did not return after the dip"
  quit 1
end
let vout_trip_peak_v = vecmax(after * v(vout))
echo "vout_trip_peak_v = $&vout_trip_peak_v"

* lowest output while power-good is asserted
let vout_pg_min_v = vecmin(pg_high * v(vout) + (1 - pg_high) * 10)
echo "vout_pg_min_v = $&vout_pg_min_v"
.endc
.end
