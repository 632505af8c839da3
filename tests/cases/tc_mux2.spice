* tc_mux2: two-way multiplexer, Y = S ? B : A, as an inverter on S, an AOI22 and an output inverter, a 12-device case for the generator
.subckt tc_mux2 A B S Y VDD VSS
XMN1 sn S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 sn S VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN2 yn A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 n1 sn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 yn B n2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN5 n2 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 p1 sn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 yn B p1 VDD sg13_lv_pmos w=1.12u l=0.13u
XMP5 yn S p1 VDD sg13_lv_pmos w=1.12u l=0.13u
XMN6 Y yn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP6 Y yn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tc_mux2
