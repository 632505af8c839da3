* tc_mix: series NMOS with a plain middle diffusion, parallel PMOS with a contacted one
.subckt tc_mix A Y VDD VSS
XMN1 nmid A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 Y A nmid VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tc_mix
