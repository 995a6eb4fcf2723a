dip: analog supply dips to 1.0 V for 2 us while regulating, with 1 us edges
.include ../spice/arireg.spice
.param t_dip=8u t_stop=20u
.csparam t_dip={t_dip} t_stop={t_stop} logic_high={vddl}

Vdd vdd 0 pwl(0 {vdd} {t_dip} {vdd} {t_dip + 1u} 1.0 {t_dip + 3u} 1.0 {t_dip + 4u} {vdd})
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
save v(vout) v(pg)
set tran_max = 10n
tran 2n $&t_stop 0 $tran_max

* the dip means nothing unless power-good came before it
let rise_wave = v(pg)
let rise_level = logic_high / 2
.include measure/first_rise.ctl
if rise_time gt t_dip
  echo "error: power-good was not reached before the dip"
  quit 1
end

meas tran vout_peak_v max v(vout)
echo "vout_peak_v = $&vout_peak_v"

* power-good must fall in the dip and come back, else a dead regulator would pass
unlet pg_back
let pg_half = logic_high / 2
meas tran pg_back when v(pg)=$&pg_half rise=2
set require_vector = pg_back
.include measure/require.ctl
.endc
.end
