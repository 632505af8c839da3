* tc_wide_break: tc_break with its PMOS on three contact rows, so that at five sites one column of the break decides the routing
.subckt tc_wide_break A B Y Z VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 Z B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.40u l=0.13u
XMP2 Z B VDD VDD sg13_lv_pmos w=1.20u l=0.13u
.ends tc_wide_break
