* tc_one_contact: inverter whose devices are too narrow for a second diffusion contact
.subckt tc_one_contact A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ends tc_one_contact
