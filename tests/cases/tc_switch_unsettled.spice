* tc_switch_unsettled: ideal-switch inverter whose 18 kOhm pull-up ends a rising window just outside the settle limit
* The switches are those of tc_switch_inv. Into 0.16 pF at the fastest slew, Y ends 1.1 % short of
* VDD, against the 1 % that the characteriser allows.
.subckt tc_switch_unsettled A Y VDD VSS
edown down VSS A VSS 1000
eup up VSS VDD A 1000
sdown Y VSS down VSS sw_down
sup VDD Y up VSS sw_up
.model sw_down sw vt=600 vh=0 ron=1k roff=1e12
.model sw_up sw vt=600 vh=0 ron=18k roff=1e12
cin A VSS 3f
cint Y VSS 2f
.ends tc_switch_unsettled
