* tc_nand4: four-input NAND, Y = !(A & B & C & D), an 8-device case for the generator
.subckt tc_nand4 A B C D Y VDD VSS
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 n2 B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 n3 C n2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 Y D n3 VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 Y D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tc_nand4
