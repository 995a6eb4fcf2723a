.subckt pass_stage VDD VSS EN_PASS EN_AMP BIAS_OK VDD_OK GATE VOUT

* pass device
XMP VOUT GATE VDD VDD sg13_hv_pmos w=400u l=0.45u ng=40 ; 5 ma at vsg 1.28 v (ss, -20 c), gate window vdd-1.3 to vdd-0.42

* interlock: release only when en_pass, en_amp, bias_ok and vdd_ok are all high
XNA1 hold EN_PASS n1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; stack of four
XNA2 n1 EN_AMP n2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XNA3 n2 BIAS_OK n3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XNA4 n3 ok_late VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPA1 hold EN_PASS VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XPA2 hold EN_AMP VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XPA3 hold BIAS_OK VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XPA4 hold ok_late VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XNI release hold VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPI release hold VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1

* vdd_ok delay
* A fall of vdd_ok reaches the interlock 50 to 130 ns late, so that power-good,
* which falls through ls_down and the synchroniser's clear within about 20 ns,
* drops before the output does. The stack of xna1 to xna4 lets go only near
* 1 v, so the delay is about 1.4 rc.
XRD VDD_OK ok_late VSS rhigh w=0.5u l=92u b=0 ; about 250 kohm
XCD ok_late VSS cap_cmim w=13u l=13u ; 0.25 pf, rc about 63 ns

* gate pull-up
XPU GATE release VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; holds the gate within mV of vdd against the 10 ua amplifier sink

* miller compensation
XCC1 GATE cz cap_cmim w=60u l=60u ; two plates make cc = 10.8 pf
XCC2 GATE cz cap_cmim w=60u l=60u
XRZ cz VOUT VSS rppd w=1u l=42u b=0 ; about 11 kohm, lhp zero near 1.5 mhz

* output capacitor, 12 plates under the mim.g area limit
XCO1 VOUT VSS cap_cmim w=74.5u l=74.5u ; 8.3 pf each, 100 pf in all
XCO2 VOUT VSS cap_cmim w=74.5u l=74.5u
XCO3 VOUT VSS cap_cmim w=74.5u l=74.5u
XCO4 VOUT VSS cap_cmim w=74.5u l=74.5u
XCO5 VOUT VSS cap_cmim w=74.5u l=74.5u
XCO6 VOUT VSS cap_cmim w=74.5u l=74.5u
XCO7 VOUT VSS cap_cmim w=74.5u l=74.5u
XCO8 VOUT VSS cap_cmim w=74.5u l=74.5u
XCO9 VOUT VSS cap_cmim w=74.5u l=74.5u
XCO10 VOUT VSS cap_cmim w=74.5u l=74.5u
XCO11 VOUT VSS cap_cmim w=74.5u l=74.5u
XCO12 VOUT VSS cap_cmim w=74.5u l=74.5u

* wire loads
XWG GATE VSS cparasitic c=50f
XWH release VSS cparasitic c=5f
.ends
