absent: logic supply absent while the analog supply ramps to 3.6 V, then the logic supply, enable, and the reference 10 us after enable
.include ../spice/arireg.spice
.include ../build/sequencer/sequencer_clock.spice
.param t_ramp=3u t_logic=8u t_enable={t_logic + 1.5u} t_vref={t_enable + 10u} t_stop={t_vref + 8.5u}
.csparam t_logic={t_logic} t_enable={t_enable} t_vref={t_vref} t_stop={t_stop} logic_high={vddl}

* VDD ramps with every logic input low and VDDL at 0 V; VDDL then comes up
* with enable low, and enable rises while VREF is still at 0 V
Vdd vdd 0 pwl(0 0 {t_ramp} 3.6)
Vddl vddl 0 pwl(0 0 {t_logic} 0 {t_logic + 0.5u} {vddl})
Vref vref_source 0 pwl(0 0 {t_vref} 0 {t_vref + 1u} 0.6)
Rref vref_source vref 1k
* The RTL's clock runs from the start. While VDDL is absent the sequencer
* reads EN and RST_N low, which hold it in reset.
Aclk [clk] sequencer_clock
Vrst rst_source 0 pwl(0 0 {t_logic + 0.7u} 0 {t_logic + 0.701u} {vddl})
Rrst rst_source rst_n 100
Ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vddl})
Ren en_source en 100

Xdut vdd vddl 0 vref en clk rst_n vout pg fault arireg_rtl

.control
set num_threads=1
save v(vout) v(pg) v(fault) i(Vdd) v(xdut.vdd_ok) v(xdut.en_bias_l) v(xdut.en_amp_l) v(xdut.en_pass_l)
set tran_max = 20n
tran 2n $&t_stop 0 $tran_max

* logic supply absent
let absent = time lt t_logic
let vout_peak_v = vecmax(absent * v(vout))
echo "vout_peak_v = $&vout_peak_v"
let window_from = t_logic - 2u
let window_to = t_logic
let window_target = 1
let window_wave = -i(Vdd)
.include measure/window.ctl
let iabsent_ua = window_mean * 1e6
echo "iabsent_ua = $&iabsent_ua"

* enable high without the reference: VDD_OK stays low, and VOUT over the
* last 5 us of the wait, after the charge left by the supply ramp has drained
let waiting = (time ge t_logic) * (time lt t_vref)
let vref_wait_ok_max_v = vecmax(waiting * v(xdut.vdd_ok))
let drained = (time ge t_vref - 5u) * (time lt t_vref)
let vref_wait_vout_max_v = vecmax(drained * v(vout))
echo "vref_wait_ok_max_v = $&vref_wait_ok_max_v"
echo "vref_wait_vout_max_v = $&vref_wait_vout_max_v"

* the reference arrives: power-good comes, no FAULT is left behind
let rise_wave = v(pg)
let rise_level = logic_high / 2
.include measure/first_rise.ctl
if rise_time lt t_vref
  echo "error: power-good rose before the reference"
  quit 1
end
let vref_pg_us = (rise_time - t_vref) * 1e6
echo "vref_pg_us = $&vref_pg_us"
if vecmax(v(fault)) gt logic_high / 2
  echo "error: FAULT was raised"
  quit 1
end
let late = time ge t_vref
let vref_late_peak_v = vecmax(late * v(vout))
echo "vref_late_peak_v = $&vref_late_peak_v"
.include measure/sequence.ctl
.endc
.end
