model amplifier: error amplifier output current against its input, biased by ptat_ref
.option method=gear reltol=1e-4

Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 10
Ren vdd en 100

Xref vdd 0 en ibias ibias_pg bias_ok ptat_ref
Vsense_bias ibias ibias_amp 0
Xload_pg ibias_pg ibias_pg 0 0 sg13_hv_nmos w=2u l=4u ng=1
Xload_ok bias_ok 0 cparasitic c=20f

* feedback input swept, reference input at 0.6 V, output held inside the gate window
Vinp inp 0 0.6
Vref vref_source 0 0.6
Rref vref_source vref 1k
Vhold out 0 {vdd - 0.8}
Xamp vdd 0 en inp vref out ibias_amp ota_p

.control
set num_threads=1
save i(Vhold) i(Vsense_bias)
dc Vinp 0 1.2 2m
wrdata amplifier.dat i(Vhold) i(Vsense_bias)
.endc
.end
