* rh_dff_rsrld_1: low-delay RSR flip-flop, Q takes D at the rising edge of CLK.
* Sized for the least D-to-Q at tt, 1.2 V, 25 C into 4 fF, from `python -m rhcells.characterise.flipflop
* --sizings` on this schematic (worse of D rising and falling). Both feedback tristates and the slave RSR
* inverter are 0.42 um on both sides, like dfrbpq_1's feedback devices, which unloads m1, m2 and s1 and took
* 362.8 ps at inv_1 widths down to 308.0 ps. The output NMOS is 1.12 um, which speeds the falling Q and gives
* 303.0 ps with rise and fall within 1 ps. The clock inverters, input tristate, master RSR inverter and
* master-to-slave tristate keep 0.74/1.12 um. Narrower clock inverters (389.6 ps), a 0.42 um input tristate
* (425.6 ps) and a 1.12 um master-to-slave NMOS (315.4 ps) were each slower than the sizing they were tried on.
* The feedback devices are narrower than the input and master-to-slave devices that they meet at m1 and s1,
* so those drains cannot be shared.
.subckt rh_dff_rsrld_1 CLK D Q VDD VSS
* local clock inverters
XMN1 CN CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 CN CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN2 CP CN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 CP CN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* master input tristate inverter, D to m1 while CLK = 0
XMN3 na D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 m1 CN na VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3 pa D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 m1 CP pa VDD sg13_lv_pmos w=1.12u l=0.13u
* master RSR inverter, m1 to m2 with the tied middle m2mid
XMN5 m2mid m1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN6 m2 m1 m2mid VSS sg13_lv_nmos w=0.74u l=0.13u
XMP5 m2mid m1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP6 m2 m1 m2mid VDD sg13_lv_pmos w=1.12u l=0.13u
* master RSR tristate feedback, m2 to m1 while CLK = 1
XMN7 m1fmid m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN8 nb m2 m1fmid VSS sg13_lv_nmos w=0.42u l=0.13u
XMN9 m1 CP nb VSS sg13_lv_nmos w=0.42u l=0.13u
XMP7 m1fmid m2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMP8 pb m2 m1fmid VDD sg13_lv_pmos w=0.42u l=0.13u
XMP9 m1 CN pb VDD sg13_lv_pmos w=0.42u l=0.13u
* master to slave tristate inverter, m2mid to s1 while CLK = 1
XMN10 nc m2mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN11 s1 CP nc VSS sg13_lv_nmos w=0.74u l=0.13u
XMP10 pc m2mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP11 s1 CN pc VDD sg13_lv_pmos w=1.12u l=0.13u
* slave RSR inverter, s1 to s2 with the tied middle s2mid
XMN12 s2mid s1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN13 s2 s1 s2mid VSS sg13_lv_nmos w=0.42u l=0.13u
XMP12 s2mid s1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMP13 s2 s1 s2mid VDD sg13_lv_pmos w=0.42u l=0.13u
* slave RSR tristate feedback, s2 to s1 while CLK = 0
XMN14 s1fmid s2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN15 nd s2 s1fmid VSS sg13_lv_nmos w=0.42u l=0.13u
XMN16 s1 CN nd VSS sg13_lv_nmos w=0.42u l=0.13u
XMP14 s1fmid s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMP15 pd s2 s1fmid VDD sg13_lv_pmos w=0.42u l=0.13u
XMP16 s1 CP pd VDD sg13_lv_pmos w=0.42u l=0.13u
* output inverter
XMN17 Q s1 VSS VSS sg13_lv_nmos w=1.12u l=0.13u
XMP17 Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends rh_dff_rsrld_1
