* tc_switch_settles: ideal-switch inverter whose 17.2 kOhm pull-up ends each rising window just inside the settle limit
* The switches are those of tc_switch_inv. Into 0.16 pF at the fastest slew, Y ends 0.9 % short of
* VDD, against the 1 % that the characteriser allows.
.subckt tc_switch_settles A Y VDD VSS
edown down VSS A VSS 1000
eup up VSS VDD A 1000
sdown Y VSS down VSS sw_down
sup VDD Y up VSS sw_up
.model sw_down sw vt=600 vh=0 ron=1k roff=1e12
.model sw_up sw vt=600 vh=0 ron=17.2k roff=1e12
cin A VSS 3f
cint Y VSS 2f
.ends tc_switch_settles
