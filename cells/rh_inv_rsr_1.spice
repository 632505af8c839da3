* rh_inv_rsr_1: RSR inverter. The middle diffusions of both stacked pairs are contacted and tied as mid,
* so mid is always driven from a rail. Sizes follow the kit's inv_1 for each stacked device.
.subckt rh_inv_rsr_1 A Y VDD VSS
XMN1 mid A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 Y A mid VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 mid A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y A mid VDD sg13_lv_pmos w=1.12u l=0.13u
.ends rh_inv_rsr_1
