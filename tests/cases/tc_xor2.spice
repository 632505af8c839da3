* tc_xor2: exclusive OR, Y = A ^ B = !(A & B | !A & !B), as two input inverters and an AOI22, a 12-device case for the generator
.subckt tc_xor2 A B Y VDD VSS
XMN1 an A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 an A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN2 bn B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 bn B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN3 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN5 Y an n2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN6 n2 bn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP5 Y an p1 VDD sg13_lv_pmos w=1.12u l=0.13u
XMP6 Y bn p1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tc_xor2
