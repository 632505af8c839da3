* tc_no_vdd: tc_inv without a VDD port
.subckt tc_no_vdd A Y VPWR VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A VPWR VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tc_no_vdd
