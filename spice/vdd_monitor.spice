.subckt vdd_monitor VDD VSS EN VREF VDD_OK

* enable inverter
xpen en_n EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 ; logic only
xnen en_n EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; logic only

* divider, 15 units above the tap and 4 below, and sref two units above low for the reference check
* the ratios alone trip at 2.80 v rising and 2.74 v falling, and the offset from xnc lifts both by about 25 mv.
* on the 10 mv/us ramps of the testbench they read about 2.84 v and 2.76 v.
xps top en_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 ; about 2 kohm on, 0.06 % of the string
xr1 top s1 VSS rhigh w=0.5u l=62.5u b=0 ; equal units cancel head resistance and mean shift, 0.5 um wide keeps the string rc short
xr2 s1 s2 VSS rhigh w=0.5u l=62.5u b=0
xr3 s2 s3 VSS rhigh w=0.5u l=62.5u b=0
xr4 s3 s4 VSS rhigh w=0.5u l=62.5u b=0
xr5 s4 s5 VSS rhigh w=0.5u l=62.5u b=0
xr6 s5 s6 VSS rhigh w=0.5u l=62.5u b=0
xr7 s6 s7 VSS rhigh w=0.5u l=62.5u b=0
xr8 s7 s8 VSS rhigh w=0.5u l=62.5u b=0
xr9 s8 s9 VSS rhigh w=0.5u l=62.5u b=0
xr10 s9 s10 VSS rhigh w=0.5u l=62.5u b=0
xr11 s10 s11 VSS rhigh w=0.5u l=62.5u b=0
xr12 s11 s12 VSS rhigh w=0.5u l=62.5u b=0
xr13 s12 s13 VSS rhigh w=0.5u l=62.5u b=0
xr14 s13 s14 VSS rhigh w=0.5u l=62.5u b=0
xr15 s14 tap VSS rhigh w=0.5u l=62.5u b=0
xr16 tap s16 VSS rhigh w=0.5u l=62.5u b=0
xr17 s16 sref VSS rhigh w=0.5u l=62.5u b=0
xr18 sref s18 VSS rhigh w=0.5u l=62.5u b=0
xr19 s18 low VSS rhigh w=0.5u l=62.5u b=0
xrh low base VSS rhigh w=0.5u l=7.4u b=0 ; 0.12 unit, sets the hysteresis
xrx base VSS VSS rhigh w=0.5u l=5.2u b=0 ; 0.083 unit, trims the rising trip
xnh low ok_n base VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; about 1 kohm on, 3 mv off the rising trip

* input pair
* the tail takes its gate from the string, so the monitor needs no bias branch of its own
xsw tail_supply en_n VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ; switch only, 1 um long for 60 pa less leakage while disabled at 105 c
xpt1 tail s13 tail_mid VDD sg13_hv_pmos w=0.3u l=5.5u ng=1 ; gate at 0.32 vdd, 1.1 ua at 3.3 v
xpt2 tail_mid s13 tail_supply VDD sg13_hv_pmos w=0.3u l=5.5u ng=1 ; same as xpt1
xp1 d1 tap tail VDD sg13_hv_pmos w=4u l=4u ng=2 ; 16 um2, about 1.1 mv sigma, bulk on vdd so that the tail edge at enable does not kick the tap
xp2 d2 VREF tail VDD sg13_hv_pmos w=4u l=4u ng=2 ; same as xp1
xn1 d1 d1 VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; 32 um2, about 1.2 mv sigma
xn2 d2 d1 VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; same as xn1
xnr d2 en_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; holds d2 low while disabled

* clamp on d2
xnc d2 d2 VSS VSS sg13_hv_nmos w=0.3u l=7.5u ng=1 ; 1/12 of xn2 in w/l, limits the swing of d2 so a falling supply is seen in 100 to 300 ns

* second stage, n2 high for vdd low
* the load has its gate on vss, so n2 rises and vdd_ok falls whenever the first stage loses its current
xn3 n2 d2 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 ; same w/l as xn1 with little gate area on d2
xpl1 n2 VSS load_1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 ; eight in series make w/l = 1/267, about 0.4 ua at 3.3 v
xpl2 load_1 VSS load_2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 ; same as xpl1
xpl3 load_2 VSS load_3 VDD sg13_hv_pmos w=0.3u l=10u ng=1 ; same as xpl1
xpl4 load_3 VSS load_4 VDD sg13_hv_pmos w=0.3u l=10u ng=1 ; same as xpl1
xpl5 load_4 VSS load_5 VDD sg13_hv_pmos w=0.3u l=10u ng=1 ; same as xpl1
xpl6 load_5 VSS load_6 VDD sg13_hv_pmos w=0.3u l=10u ng=1 ; same as xpl1
xpl7 load_6 VSS load_7 VDD sg13_hv_pmos w=0.3u l=10u ng=1 ; same as xpl1
xpl8 load_7 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 ; same as xpl1

* junction capacitor from n2 to vdd
* the load is far too weak to lift n2 through a supply ramp from 0 v, so the p+ fingers of a pmos held off, in the well at vdd, carry n2 up with vdd.
* they have most capacitance at zero bias, while n2 sits at vdd, and less once n2 is low.
xcu n2 VDD n2 VDD sg13_hv_pmos w=20u l=0.4u ng=10 ; holds vdd_ok near 0.07 v on a 3 us ramp, adds about 40 ns to the falling delay

* reference check, sref against vref
* e2 rises and ref_n falls while vref lies above sref, which is 0.109 vdd with vdd_ok low and 0.115 vdd with it high.
* that step alone would make the check oscillate, so xq3 joins xq2 while vdd_ok is high, which leaves 30 to 50 mv of hysteresis.
xqt ref_tail s8 tail_supply VDD sg13_hv_pmos w=0.3u l=12u ng=1 ; gate at 0.58 vdd for a short device, 0.2 ua at 3.3 v
xq1 e1 VREF ref_tail VDD sg13_hv_pmos w=1u l=1u ng=1 ; with xm1 about 9 mv sigma on the threshold, small beside the band of the check
xq2 e2 sref ref_tail VDD sg13_hv_pmos w=1u l=1u ng=1 ; same as xq1
xq3 e2 sref ref_hyst VDD sg13_hv_pmos w=2u l=1u ng=1 ; twice xq2, n vt ln 3 of hysteresis, 1.5 um left the edges chattering
xqs ref_hyst ok_n ref_tail VDD sg13_hv_pmos w=1u l=0.4u ng=1 ; switch only
xm1 e1 e1 VSS VSS sg13_hv_nmos w=1u l=2u ng=1 ; mirror for the 0.2 ua tail, its offset counts as little as that of xq1
xm2 e2 e1 VSS VSS sg13_hv_nmos w=1u l=2u ng=1 ; same as xm1
xnc2 e2 e2 VSS VSS sg13_hv_nmos w=0.3u l=7.5u ng=1 ; as xnc, keeps e2 below 1 v so a falling vref is seen within about 0.2 us
xnr2 e2 ref_hold VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; holds e2 low while disabled and for a while after enable
xn5 ref_n e2 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 ; same as xn3, a stage of its own so that ref_n switches cleanly
xpr ref_n s8 VDD VDD sg13_hv_pmos w=0.3u l=12u ng=1 ; same as xqt, pulls ref_n to vdd while disabled

* hold of the reference check after enable
* sref starts below a low vref while the string charges, and the check, left free, reads the reference as present for up to 0.9 us.
* e2 is held low until sref is near its final value, so that the check starts from 'missing'.
xrd en_n ref_hold VSS rhigh w=0.5u l=250u b=0 ; 680 kohm of rhigh, so that the hold follows the string over the corners
xcd ref_hold VSS cap_cmim w=11u l=11u ; 0.18 pf, frees e2 0.28 us after enable at tt and 0.37 us at slow_cold

* output, nor of n2, ref_n and en_n
xpo1 nor_mid en_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 ; 10 ff of load in a few ns
xpo3 nor_ref ref_n nor_mid VDD sg13_hv_pmos w=1u l=0.4u ng=1 ; same as xpo1
xpo2 VDD_OK n2 nor_ref VDD sg13_hv_pmos w=1u l=0.4u ng=1 ; same as xpo1
xno1 VDD_OK en_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; holds vdd_ok low while disabled
xno2 VDD_OK n2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; same as xno1
xno3 VDD_OK ref_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; same as xno1

* hysteresis drive
xpi ok_n VDD_OK VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 ; drives only xnh and xqs
xni ok_n VDD_OK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; drives only xnh and xqs

* wire load
xc1 tap VSS cparasitic c=3f
xc2 s13 VSS cparasitic c=2f
xc3 tail VSS cparasitic c=2f
xc4 d1 VSS cparasitic c=2f
xc5 d2 VSS cparasitic c=2f
xc6 n2 VSS cparasitic c=2f
xc7 en_n VSS cparasitic c=2f
xc8 ok_n VSS cparasitic c=1f
xc9 VDD_OK VSS cparasitic c=1f
xc10 sref VSS cparasitic c=2f
xc11 ref_tail VSS cparasitic c=1f
xc12 e1 VSS cparasitic c=1f
xc13 e2 VSS cparasitic c=1f
xc14 ref_n VSS cparasitic c=2f
xc15 ref_hold VSS cparasitic c=2f

.ends
