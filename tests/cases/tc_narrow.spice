* tc_narrow: inverter at the narrowest widths that still take two diffusion contacts
.subckt tc_narrow A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=0.72u l=0.13u
.ends tc_narrow
