ota_gain: error amplifier DC gain over the gate window, open loop
.include ../spice/ota_p.spice
.param vstep=1u
.csparam vstep={vstep} vdd={vdd}
.option method=gear reltol=1e-5

Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 10
Ren vdd en 100

* 1 uA from the reference's output mirror
Ibias vdd ibias 1u

* inverting input at the feedback node's 0.6 V, the other one swept through the window
Vinn inn_source 0 0.6
Rinn inn_source inn 1k
Vinp inp_source 0 0.6
Rinp inp_source inp 1k

* pass gate as the load
Cgate out 0 2p

Xamp vdd 0 en inp inn out ibias ota_p

.control
set num_threads=1
save v(out) v(inp)
dc Vinp 0.58 0.62 $&vstep

* gain as the slope of the transfer curve, lowest inside the gate window
let gain = deriv(v(out)) / deriv(v(inp))
let window_low = vdd - 1.6
let window_high = vdd - 0.45
let inside = (v(out) ge window_low) * (v(out) le window_high)
if vecmax(inside) lt 1
  echo "error: the output never enters the gate window"
  quit 1
end
if v(out)[0] gt window_low or v(out)[length(inside) - 1] lt window_high
  echo "error: the sweep does not span the gate window"
  quit 1
end
let gain_inside = gain * inside + 1e9 * (1 - inside)
let gain_min = vecmin(gain_inside)
let gain_min_db = 20 * log10(gain_min)
let gain_peak_db = 20 * log10(vecmax(gain))
let crossing = (v(out) ge vdd - 1.0)
let crossing_index = length(crossing) - mean(crossing) * length(crossing)
let offset_uv = (v(inp)[crossing_index] - 0.6) * 1e6
echo "gain_min_db = $&gain_min_db"
echo "gain_peak_db = $&gain_peak_db"
echo "input_at_mid_window_uv = $&offset_uv"
.endc
.end
