* tc_tight: the inverter of tc_wide_inv with too few sites allowed
.subckt tc_tight A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.71u l=0.13u
.ends tc_tight
