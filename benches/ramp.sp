ramp: analog supply ramped from 0 V in 3 us with enable high, up to power-good
.include ../spice/arireg.spice
.param t_ramp=3u t_stop=14u
.csparam t_stop={t_stop} logic_high={vddl}

Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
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
save v(vout) v(pg) v(fault) v(xdut.en_bias_l) v(xdut.en_amp_l) v(xdut.en_pass_l)
set tran_max = 10n
tran 2n $&t_stop 0 $tran_max

* the bias time-out runs only while VDD is in range, so FAULT stays low
if vecmax(v(fault)) gt logic_high / 2
  echo "error: FAULT was raised"
  quit 1
end
.include measure/sequence.ctl

meas tran vout_peak_v max v(vout)
echo "vout_peak_v = $&vout_peak_v"
let pg_high = v(pg) ge logic_high / 2
if pg_high[length(time) - 1] eq 0
  echo "error: power-good was not reached after the ramp"
  quit 1
end

* lowest output while power-good is asserted
let vout_pg_min_v = vecmin(pg_high * v(vout) + (1 - pg_high) * 10)
echo "vout_pg_min_v = $&vout_pg_min_v"
.endc
.end
