* tc_stack: stacked inverter with uncontacted middle diffusions
.subckt tc_stack A Y VDD VSS
XMN1 nmid A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 Y A nmid VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 pmid A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y A pmid VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tc_stack
