.subckt ota_p VDD VSS EN INP INN OUT IBIAS

* bias mirrors
XT9 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; bias input diode, 1 uA at 0.79 V
XT10 nbias IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; 1:1 copy, long l for match to xt9
XSB tailgate EN nbias VSS sg13_hv_nmos w=1u l=0.5u ng=1 ; opens the copy while disabled
XT11 tailgate tailgate VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; tail diode, one unit
XT12 tail tailgate VDD VDD sg13_hv_pmos w=10u l=4u ng=5 ; five units for a 5 uA tail

* input pair
XT1 nleft INN tail tail sg13_hv_pmos w=30u l=2u ng=4 ; gm/id near 13 at 27 c, 15 at -20 c
XT2 nright INP tail tail sg13_hv_pmos w=30u l=2u ng=4 ; same as xt1

* nmos loads and mirrors, ratio b = 2
XT4 nleft nleft VSS VSS sg13_hv_nmos w=6u l=12u ng=1 ; long and narrow for output resistance at the top of the gate window
XT3 pgate nleft VSS VSS sg13_hv_nmos w=12u l=12u ng=2 ; b = 2
XT5 nright nright VSS VSS sg13_hv_nmos w=6u l=12u ng=1 ; same as xt4
XT6 OUT nright VSS VSS sg13_hv_nmos w=12u l=12u ng=2 ; b = 2, output sink

* pmos mirror to the output
XT7 pgate pgate VDD VDD sg13_hv_pmos w=40u l=4u ng=4 ; w/l 10 keeps vsd,sat near 0.2 v at the top of the gate window
XT8 OUT pgate VDD VDD sg13_hv_pmos w=40u l=4u ng=4 ; same as xt7

* disable
XSO OUT EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; output to vdd while disabled
XSM pgate EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; xt8 off while disabled
XST tailgate EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; tail off while disabled

.ends
