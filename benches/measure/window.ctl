* mean and worst deviation from window_target of window_wave between window_from and window_to
unlet window_mean window_high window_low window_error_pct
meas tran window_mean avg window_wave from=$&window_from to=$&window_to
meas tran window_high max window_wave from=$&window_from to=$&window_to
meas tran window_low min window_wave from=$&window_from to=$&window_to
let window_above = abs(window_high / window_target - 1)
let window_below = abs(window_low / window_target - 1)
let window_error_pct = 100 * ((window_above ge window_below) * window_above + (window_above lt window_below) * window_below)

set require_vector = window_mean
.include require.ctl
set require_vector = window_high
.include require.ctl
set require_vector = window_low
.include require.ctl
set require_vector = window_error_pct
.include require.ctl
