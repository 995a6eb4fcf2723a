* unity-gain frequency, phase margin and gain margin of loop_t
* the crossing is after the last frequency above 0 dB, found on the vectors so that no measure can go stale
unlet ugf_hz pm_deg gain_margin_db
let margin_above = loop_db gt 0
let margin_length = length(loop_db)
let margin_index = vecmax(margin_above * vector(margin_length))
* no crossing at all is an error, never a number
if margin_index ge margin_length - 1
  echo "error: loop gain stays above 0 dB up to the last frequency"
  quit 1
end
if margin_above[0] eq 0
  echo "error: loop gain is below 0 dB at the first frequency"
  quit 1
end
let margin_f1 = real(frequency[margin_index])
let margin_f2 = real(frequency[margin_index + 1])
let margin_d1 = loop_db[margin_index]
let margin_d2 = loop_db[margin_index + 1]
let margin_share = margin_d1 / (margin_d1 - margin_d2)
let ugf_hz = margin_f1 * (margin_f2 / margin_f1) ^ margin_share
let margin_p1 = loop_deg[margin_index]
let margin_p2 = loop_deg[margin_index + 1]
let pm_deg = 180 + margin_p1 + margin_share * (margin_p2 - margin_p1)
set require_vector = ugf_hz
.include require.ctl
set require_vector = pm_deg
.include require.ctl
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"

* gain margin at the first frequency after the crossing where the phase lag reaches 180 deg;
* without one, the highest gain after the crossing is given as a safe bound
let margin_late = vector(margin_length) gt margin_index
let margin_lagging = margin_late * (loop_deg le -180)
if vecmax(margin_lagging) gt 0
  let margin_k = vecmin(margin_lagging * vector(margin_length) + (1 - margin_lagging) * margin_length)
  let margin_g1 = loop_db[margin_k - 1]
  let margin_g2 = loop_db[margin_k]
  let margin_q1 = loop_deg[margin_k - 1]
  let margin_q2 = loop_deg[margin_k]
  let gain_margin_db = -(margin_g1 + (margin_g2 - margin_g1) * (-180 - margin_q1) / (margin_q2 - margin_q1))
else
  let gain_margin_db = -vecmax(margin_late * loop_db - (1 - margin_late) * 1e3)
end
set require_vector = gain_margin_db
.include require.ctl
echo "gain_margin_db = $&gain_margin_db"
