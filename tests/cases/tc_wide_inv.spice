* tc_wide_inv: tc_inv with the widest PMOS, whose four contact rows leave no routing at three sites
.subckt tc_wide_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.71u l=0.13u
.ends tc_wide_inv
