* tc_maj3: majority of three, Y = A & B | A & C | B & C, as a mirror carry gate and an inverter, a 12-device case for the generator
.subckt tc_maj3 A B C Y VDD VSS
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 yn C n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN5 yn B n2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 yn C p1 VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP5 yn B p2 VDD sg13_lv_pmos w=1.12u l=0.13u
XMN6 Y yn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP6 Y yn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tc_maj3
