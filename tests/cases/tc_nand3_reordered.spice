* tc_nand3_reordered: tc_nand3 with its devices renamed and listed in another order, Y = !(A & B & C), 6 devices
.subckt tc_nand3_reordered A B C Y VDD VSS
XP3 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN3 Y C n2 VSS sg13_lv_nmos w=0.74u l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 n2 B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
.ends tc_nand3_reordered
