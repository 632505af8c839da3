* tc_bad_line: tc_inv with a garbled device line
.subckt tc_bad_line A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
this line is not SPICE
.ends tc_bad_line
