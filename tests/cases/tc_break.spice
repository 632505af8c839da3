* tc_break: two inverters whose NMOS differ in width, so that their diffusions cannot be shared
.subckt tc_break A B Y Z VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 Z B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Z B VDD VDD sg13_lv_pmos w=0.90u l=0.13u
.ends tc_break
