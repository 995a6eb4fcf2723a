.subckt ls_up VDDL VDD VSS IN OUT OUT_N

* input inverter on vddl
XMIP INB IN VDDL VDDL sg13_hv_pmos w=1u l=0.4u ng=1 $ hv still gives 6 uA/um at 1.08 v, ss, -20 c
XMIN INB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ loads only xmn2

* latch
XMN1 SETN IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ 3x xmp1 with 1.08 v of gate drive at ss, -20 c, 3.6 v
XMN2 SET INB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ wide, so its leakage also holds set low during a vdd ramp
XMP1 SETN SET VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 $ lets setn follow a 100 ns vdd ramp
XMP2 SET SETN VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 $ weak, and its gate couples setn up during a fast vdd ramp

* keeper for vddl absent
* with both pull-downs off nothing holds setn low, so this stack lifts it and the latch falls to out low.
* it fights xmn1 while in is high, and its gate at vddl keeps that current near 0.1 uA.
XMK1 SETN VDDL K1 VDD sg13_hv_pmos w=0.15u l=20u ng=1 $ 80 um in all, 0.14 uA at most over the corners
XMK2 K1 VDDL K2 VDD sg13_hv_pmos w=0.15u l=20u ng=1
XMK3 K2 VDDL K3 VDD sg13_hv_pmos w=0.15u l=20u ng=1
XMK4 K3 VDDL VDD VDD sg13_hv_pmos w=0.15u l=20u ng=1
XMK5 SET SETN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ off while in is high, pulls set low once setn rises

* output inverters
XMOP OUT SETN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ 50 ff of hv gates in about 1 ns
XMON OUT SETN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ 50 ff of hv gates in about 1 ns
XMBP OUT_N SET VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ same as out
XMBN OUT_N SET VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ same as out

* wire load
XC1 SETN VSS cparasitic c=2f
XC2 SET VSS cparasitic c=2f
XC3 INB VSS cparasitic c=1f

.ends
