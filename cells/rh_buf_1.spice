* rh_buf_1: buffer of two RSR inverters at the inverters' sizes. Each stage ties its own middle
* diffusions as mid1 and mid2.
.subckt rh_buf_1 A X VDD VSS
XMN1 mid1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 Y1 A mid1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 mid1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y1 A mid1 VDD sg13_lv_pmos w=1.12u l=0.13u
XMN3 mid2 Y1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 X Y1 mid2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3 mid2 Y1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 X Y1 mid2 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends rh_buf_1
