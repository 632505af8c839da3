* tc_nand3: three-input NAND, Y = !(A & B & C), a 6-device case for the generator
.subckt tc_nand3 A B C Y VDD VSS
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 n2 B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 Y C n2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tc_nand3
