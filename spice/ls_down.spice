.subckt ls_down VDD VDDL VSS IN OUT

* input inverter on vddl
* in at vdd leaves the pmos gate above its source, so neither input level draws current.
XMIP INB IN VDDL VDDL sg13_hv_pmos w=1u l=0.4u ng=1 $ hv gate takes vdd, 6 uA/um at 1.08 v, ss, -20 c
XMIN INB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ loads only the output inverter

* out low without vdd
* conducts only while vdd is below vddl - abs(vtp), about 0.6 v, so out stays low even if in floats then.
XMF INB VDD VDDL VDDL sg13_hv_pmos w=0.3u l=0.4u ng=1 $ small, it only has to beat leakage

* output inverter
XMOP OUT INB VDDL VDDL sg13_hv_pmos w=1u l=0.4u ng=1 $ one stdcell input in under 1 ns
XMON OUT INB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ one stdcell input in under 1 ns

* wire load
XC1 IN VSS cparasitic c=2f
XC2 INB VSS cparasitic c=1f

.ends
