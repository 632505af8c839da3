* tc_aoi211: and-or-invert, Y = !(A & B | C | D), an 8-device case for the generator
.subckt tc_aoi211 A B C D Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 Y C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 Y D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 p2 C p1 VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 Y D p2 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tc_aoi211
