.subckt ptat_ref VDD VSS EN IBIAS_EA IBIAS_PG BIAS_OK

* resistor segment, rppd in series with rhigh
* the split sets the temperature slope of the current and was chosen for flat error amplifier gm,
* change lppd and lhigh here and every segment of the loop and of the detector follows
.param lppd=56u lhigh=6.5u

* enable inverter
xpen en_n EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 ; logic only
xnen en_n EN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ; logic only

* pmos mirror
xp1 pbias pbias VDD VDD sg13_hv_pmos w=4u l=4u ng=4 ; four 1 um units, 1 uA with vsd,sat near 0.25 v
xp2 nbias pbias VDD VDD sg13_hv_pmos w=4u l=4u ng=4 ; same as xp1

* nmos pair, k = 8
xm1 nbias nbias VSS VSS sg13_hv_nmos w=10u l=2u ng=2 ; one unit, moderate inversion at 1 uA
xm2a pbias nbias degen VSS sg13_hv_nmos w=10u l=2u ng=2 ; eight units of xm1
xm2b pbias nbias degen VSS sg13_hv_nmos w=10u l=2u ng=2
xm2c pbias nbias degen VSS sg13_hv_nmos w=10u l=2u ng=2
xm2d pbias nbias degen VSS sg13_hv_nmos w=10u l=2u ng=2
xm2e pbias nbias degen VSS sg13_hv_nmos w=10u l=2u ng=2
xm2f pbias nbias degen VSS sg13_hv_nmos w=10u l=2u ng=2
xm2g pbias nbias degen VSS sg13_hv_nmos w=10u l=2u ng=2
xm2h pbias nbias degen VSS sg13_hv_nmos w=10u l=2u ng=2

* loop resistor, three segments
xr1p degen loop_1 VSS rppd w=1u l={lppd} b=0
xr1h loop_1 loop_2 VSS rhigh w=1u l={lhigh} b=0
xr2p loop_2 loop_3 VSS rppd w=1u l={lppd} b=0
xr2h loop_3 loop_4 VSS rhigh w=1u l={lhigh} b=0
xr3p loop_4 loop_5 VSS rppd w=1u l={lppd} b=0
xr3h loop_5 VSS VSS rhigh w=1u l={lhigh} b=0

* power-down clamps
xsp pbias EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 ; mirror and outputs off within a few ns
xsn nbias en_n VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ; same for the nmos gates

* start-up, pulls the mirror gate down while enabled and not yet ok
xk1 pbias ok_n kick VSS sg13_hv_nmos w=0.5u l=10u ng=1 ; long, limits the kick to about 20 uA
xk2 kick EN VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; no path in power-down

* outputs
xpea IBIAS_EA pbias VDD VDD sg13_hv_pmos w=4u l=4u ng=4 ; 1:1 with xp1, 1 uA
xppg IBIAS_PG pbias VDD VDD sg13_hv_pmos w=1u l=4u ng=1 ; one unit, 0.25 uA

* detector: a half copy into one unit sets the replica gate, a second half copy
* fights two units over four resistor segments and wins above about half the nominal current
xpda sense_gate pbias VDD VDD sg13_hv_pmos w=2u l=4u ng=2 ; two units, 0.5 uA
xmda sense_gate sense_gate VSS VSS sg13_hv_nmos w=10u l=2u ng=2 ; one unit of xm1
xpdb sense pbias VDD VDD sg13_hv_pmos w=2u l=4u ng=2 ; same as xpda
xmdb1 sense sense_gate sense_source VSS sg13_hv_nmos w=10u l=2u ng=2 ; two units, twice the copy when the resistor is short
xmdb2 sense sense_gate sense_source VSS sg13_hv_nmos w=10u l=2u ng=2
xrd1p sense_source sense_1 VSS rppd w=1u l={lppd} b=0
xrd1h sense_1 sense_2 VSS rhigh w=1u l={lhigh} b=0
xrd2p sense_2 sense_3 VSS rppd w=1u l={lppd} b=0
xrd2h sense_3 sense_4 VSS rhigh w=1u l={lhigh} b=0
xrd3p sense_4 sense_5 VSS rppd w=1u l={lppd} b=0
xrd3h sense_5 sense_6 VSS rhigh w=1u l={lhigh} b=0
xrd4p sense_6 sense_7 VSS rppd w=1u l={lppd} b=0
xrd4h sense_7 VSS VSS rhigh w=1u l={lhigh} b=0
xsg sense_gate en_n VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ; detector reset in power-down
xss sense en_n VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ; same, bias_ok low within a few ns

* the sense node must charge slower than sense_gate, else a kick at a low supply
* raises bias_ok before the replica conducts and the loop stays off
xcs sense VSS cap_cmim w=12.5u l=12.5u

* schmitt trigger
xst1 schmitt_p sense VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 ; logic only
xst2 ok_n sense schmitt_p VDD sg13_hv_pmos w=1u l=0.5u ng=1
xst3 ok_n sense schmitt_n VSS sg13_hv_nmos w=1u l=0.5u ng=1
xst4 schmitt_n sense VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
xst5 schmitt_p ok_n VSS VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 ; feedback, weaker than the stack
xst6 schmitt_n ok_n VDD VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* output buffer
xpo BIAS_OK ok_n VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 ; 20 fF and a level shifter input in a few ns
xno BIAS_OK ok_n VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

.ends
