model pass: pass stage current against its gate, and its capacitances
.option method=gear reltol=1e-4
.csparam supply={vdd}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vgate gate 0 dc {vdd} ac 0
Vsense vout 0 dc 1.2 ac 0
Xpass vdd 0 en en en en gate vout pass_stage

.control
set num_threads=1

* output current with VOUT at 1.2 V
save i(Vsense)
let gate_low = supply - 2
dc Vgate $&gate_low $&supply 2m
wrdata pass_current.dat i(Vsense)

* capacitances at 100 kHz from the imaginary part of the current, with the
* gate at VDD and VOUT at 0 V as before a wake-up; the device still conducts
* in weak inversion at 105 C, and the real part holds its transconductance
save all
alter Vgate dc = supply
alter Vsense dc = 0
alter Vgate acmag = 1
ac lin 1 100k 100k
let c_node_pf = abs(imag(i(Vgate))) / (2 * pi * 100k) * 1e12
let c_miller_pf = abs(imag(i(Vsense))) / (2 * pi * 100k) * 1e12
echo "c_gate_node_pf = $&c_node_pf"
echo "c_miller_pf = $&c_miller_pf"
alter Vgate acmag = 0
alter Vsense acmag = 1
ac lin 1 100k 100k
let c_out_node_pf = abs(imag(i(Vsense))) / (2 * pi * 100k) * 1e12
echo "c_out_node_pf = $&c_out_node_pf"
.endc
.end
