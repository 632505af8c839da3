* tc_bad_recipe: tc_inv with a garbled recipe
.subckt tc_bad_recipe A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tc_bad_recipe
