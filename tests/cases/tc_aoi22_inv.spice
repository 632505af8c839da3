* tc_aoi22_inv: Y = !(A & B | C & D) and its complement Z, a 10-device case for the generator
.subckt tc_aoi22_inv A B C D Y Z VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 Y C n2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 n2 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 Y C p1 VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 Y D p1 VDD sg13_lv_pmos w=1.12u l=0.13u
XMN5 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP5 Z Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tc_aoi22_inv
