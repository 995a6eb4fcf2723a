* two cells in the kit's layout, one with a continuation line

.subckt inv_a Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n ng=1
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=1
.ends

.SUBCKT flop_a Q CLK D
+ RESET_B VDD VSS
.ends

.subckt tie_a L_HI VDD VSS w=1
.ends
