* time after settle_from until settle_wave last leaves settle_band (a fraction) of its final value,
* the final value being its mean over the last settle_tail seconds
unlet settle_final settle_time
let settle_end = time[length(time) - 1]
let settle_tail_start = settle_end - settle_tail
meas tran settle_final avg settle_wave from=$&settle_tail_start to=$&settle_end
let settle_index = vector(length(time))
let settle_outside = (abs(settle_wave / settle_final - 1) gt settle_band) * (time ge settle_from)
let settle_last = vecmax(settle_outside * settle_index)
if settle_last ge length(time) - 1
  let settle_time = settle_end - settle_from
else
  if vecmax(settle_outside) eq 0
    let settle_time = 0
  else
    * interpolate the band edge between the last sample outside and the first inside
    let settle_d1 = abs(settle_wave[settle_last] / settle_final - 1) - settle_band
    let settle_d2 = abs(settle_wave[settle_last + 1] / settle_final - 1) - settle_band
    let settle_t1 = time[settle_last]
    let settle_t2 = time[settle_last + 1]
    let settle_time = settle_t1 + (settle_t2 - settle_t1) * settle_d1 / (settle_d1 - settle_d2) - settle_from
  end
end

set require_vector = settle_final
.include require.ctl
set require_vector = settle_time
.include require.ctl
