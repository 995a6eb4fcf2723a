* first time rise_wave reaches rise_level, interpolated; never reaching it stops the run
unlet rise_time
let rise_index = vector(length(time))
let rise_above = rise_wave ge rise_level
if vecmax(rise_above) eq 0
  echo "error: the wave never reaches its level"
  quit 1
end
let rise_first = vecmin(rise_above * rise_index + (1 - rise_above) * length(time))
if rise_first eq 0
  let rise_time = time[0]
else
  let rise_v1 = rise_wave[rise_first - 1]
  let rise_v2 = rise_wave[rise_first]
  let rise_t1 = time[rise_first - 1]
  let rise_t2 = time[rise_first]
  let rise_time = rise_t1 + (rise_t2 - rise_t1) * (rise_level - rise_v1) / (rise_v2 - rise_v1)
end

set require_vector = rise_time
.include require.ctl
