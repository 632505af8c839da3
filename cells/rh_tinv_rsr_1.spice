* rh_tinv_rsr_1: RSR tristate inverter, Z = !A while EN = 1, else Z floats.
* The data pair on A is an RSR pair whose middle diffusions are tied as mid. An enable device sits
* between the data stack and Z on each side (XMN3 on EN, XMP3 on EN_N), and EN_N comes from an
* internal RSR inverter with its own tie, emid. Every device takes the inverters' sizes: 0.74 um
* NMOS and 1.12 um PMOS, the kit's inv_1 widths, at L = 0.13 um.
.subckt rh_tinv_rsr_1 A EN Z VDD VSS
XMN1 mid A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 nz A mid VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 Z EN nz VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 mid A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 pz A mid VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 Z EN_N pz VDD sg13_lv_pmos w=1.12u l=0.13u
XMN4 emid EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN5 EN_N EN emid VSS sg13_lv_nmos w=0.74u l=0.13u
XMP4 emid EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP5 EN_N EN emid VDD sg13_lv_pmos w=1.12u l=0.13u
.ends rh_tinv_rsr_1
