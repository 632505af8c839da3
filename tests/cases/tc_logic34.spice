* tc_logic34: a 34-device block of gates for the generator, with x5 driving an RSR inverter to Y.
* x1 = !(A & B), x2 = !(C | D), x3 = !(x1 & x2 | E), x4 = !((A | x3) & C), x5 = !(x3 & x4),
* Y = !x5, x6 = !x4, Z = !(x6 | x1)
.subckt tc_logic34 A B C D E Y Z VDD VSS
* x1, NAND2
XMN1 x1 A a1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 a1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 x1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 x1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* x2, NOR2
XMN3 x2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 x2 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3 b1 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 x2 D b1 VDD sg13_lv_pmos w=1.12u l=0.13u
* x3, AOI21
XMN5 x3 x1 c1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN6 c1 x2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN7 x3 E VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP5 c2 x1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP6 c2 x2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP7 x3 E c2 VDD sg13_lv_pmos w=1.12u l=0.13u
* x4, OAI21
XMN8 d1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN9 d1 x3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN10 x4 C d1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMP8 d2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP9 x4 x3 d2 VDD sg13_lv_pmos w=1.12u l=0.13u
XMP10 x4 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* x5, NAND2
XMN11 x5 x3 e1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN12 e1 x4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP11 x5 x3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP12 x5 x4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* Y, RSR inverter
XMN13 ymid x5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN14 Y x5 ymid VSS sg13_lv_nmos w=0.74u l=0.13u
XMP13 ymid x5 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP14 Y x5 ymid VDD sg13_lv_pmos w=1.12u l=0.13u
* x6, inverter
XMN15 x6 x4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP15 x6 x4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* Z, NOR2
XMN16 Z x6 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN17 Z x1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP16 f1 x6 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP17 Z x1 f1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tc_logic34
