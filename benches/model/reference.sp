model reference: ptat_ref start-up from its enable
.option method=gear reltol=1e-4 abstol=1e-13

Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 10
Ven en_source 0 pwl(0 0 0.2u 0 0.203u {vdd})
Ren en_source en 100

* loads as in the regulator: the two ota_p bias diodes and a level shifter input
Xref vdd 0 en ibias_ea ibias_pg bias_ok ptat_ref
Xload_ea ibias_ea ibias_ea 0 0 sg13_hv_nmos w=2u l=4u ng=1
Xload_pg ibias_pg ibias_pg 0 0 sg13_hv_nmos w=2u l=4u ng=1
Xload_ok bias_ok 0 cparasitic c=20f

.control
set num_threads=1
save v(en) v(bias_ok)
tran 1n 3u 0 5n
wrdata reference.dat v(en) v(bias_ok)
.endc
.end
