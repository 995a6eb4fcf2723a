model divider: divider ratios and resistance at 1.2 V
Vsense vout 0 1.2
Xdiv vout 0 vfb vpg vtap3 divider

.control
set num_threads=1
op
let ratio_feedback = v(vfb) / 1.2
let ratio_pg = v(vpg) / 1.2
let r_kohm = 1.2 / abs(i(Vsense)) / 1e3
echo "divider_ratio = $&ratio_feedback"
echo "pg_ratio = $&ratio_pg"
echo "r_divider_kohm = $&r_kohm"
.endc
.end
