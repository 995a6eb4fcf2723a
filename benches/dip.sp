dip: analog supply dips to 1.0 V for 2 us while regulating, with 1 us edges
.include ../spice/arireg.spice
.param t_dip=9u t_edge=1u t_low=2u v_floor=1.0
.param t_back={t_dip + 2 * t_edge + t_low} t_stop={t_back + 9u}
.csparam t_dip={t_dip} t_stop={t_stop} logic_high={vddl}

Vdd vdd 0 pwl(0 {vdd} {t_dip} {vdd} {t_dip + t_edge} {v_floor}
+ {t_dip + t_edge + t_low} {v_floor} {t_back} {vdd})
Vddl vddl 0 {vddl}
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
save v(vout) v(pg) v(fault)
set tran_max = 10n
tran 2n $&t_stop 0 $tran_max

if vecmax(v(fault)) gt logic_high / 2
  echo "error: FAULT was raised"
  quit 1
end

* the dip means nothing unless power-good came before it
let before = time lt t_dip
let pg_high = v(pg) ge logic_high / 2
if vecmax(before * pg_high) eq 0
  echo "error: power-good was not reached before the dip"
  quit 1
end

meas tran vout_peak_v max v(vout)
echo "vout_peak_v = $&vout_peak_v"

* power-good must fall in the dip and come back, else a dead regulator would pass
let after = 1 - before
if vecmin(after * v(pg) + before * 10) gt logic_high / 2
  echo "error: power-good did not fall in the dip"
  quit 1
end
if pg_high[length(time) - 1] eq 0
  echo "error: power-good did not return after the dip"
  quit 1
end

* lowest output while power-good is asserted
let vout_pg_min_v = vecmin(pg_high * v(vout) + (1 - pg_high) * 10)
echo "vout_pg_min_v = $&vout_pg_min_v"
.endc
.end
