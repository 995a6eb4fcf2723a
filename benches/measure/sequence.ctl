* step spacing of the first wake-up, against the 10 MHz clock
* A run whose tolerances let several flip-flops switch in one time step can
* skip a wait of the sequencer and still end without an error, so each wait
* is counted here: EN_AMP at least 14 clocks after EN_BIAS (2 synchroniser
* clocks and 12 settling clocks), EN_PASS 5 clocks after EN_AMP within 2 ns.
let rise_level = logic_high / 2
let rise_wave = v(xdut.en_bias_l)
.include first_rise.ctl
let sequence_bias_time = rise_time
let rise_wave = v(xdut.en_amp_l)
.include first_rise.ctl
let sequence_amp_time = rise_time
let rise_wave = v(xdut.en_pass_l)
.include first_rise.ctl
let sequence_pass_time = rise_time

let sequence_amp_clocks = (sequence_amp_time - sequence_bias_time) / 100n
let sequence_pass_ns = (sequence_pass_time - sequence_amp_time) * 1e9
echo "sequence_amp_clocks = $&sequence_amp_clocks"
echo "sequence_pass_ns = $&sequence_pass_ns"
if sequence_amp_clocks lt 13.98
  echo "error: EN_AMP came less than 14 clocks after EN_BIAS"
  quit 1
end
if abs(sequence_pass_ns - 500) gt 2
  echo "error: EN_PASS did not come 5 clocks after EN_AMP"
  quit 1
end
