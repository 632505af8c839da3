* tc_and2: two-input AND as a NAND2 and an inverter, Y = A & B, a 6-device case for the generator
.subckt tc_and2 A B Y VDD VSS
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 yn B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 yn A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 yn B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN3 Y yn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3 Y yn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tc_and2
