model comparator: power-good comparator and its level shifter, VOUT rising through the threshold
.option method=gear reltol=1e-4
.csparam logic_high={vddl}

Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 10
Vddl vddl 0 {vddl}
Ven en_source 0 pwl(0 0 0.2u 0 0.203u {vdd})
Ren en_source en 100
Vref vref_source 0 0.6
Rref vref_source vref 1k

* divider tap from 0.55 V to 0.65 V in 200 ns, VOUT at 1 V/us
Vpg vpg 0 pwl(0 0.55 3u 0.55 3.2u 0.65)

Xref vdd 0 en ibias_ea ibias_pg bias_ok ptat_ref
Xload_ea ibias_ea ibias_ea 0 0 sg13_hv_nmos w=2u l=4u ng=1
Xload_ok bias_ok 0 cparasitic c=20f
Xcmp vdd 0 en vref vpg vout_low ibias_pg ota_p
Xdown vdd vddl 0 vout_low vout_low_l ls_down
Xload vout_low_l 0 cparasitic c=5f

.control
set num_threads=1
save v(vpg) v(vref) v(vout_low_l)
tran 1n 4u 0 5n
let vpg_margin = v(vpg) - v(vref)
wrdata comparator.dat vpg_margin v(vout_low_l)
.endc
.end
