* tc_switch_inv: ideal-switch inverter that stands in for an extracted netlist in the characteriser tests
* Both switches change state when A crosses 0.6 V, half the typical 1.2 V supply, so the delays, slews
* and energy follow from the resistors and capacitors alone. The model ignores the corner.
.subckt tc_switch_inv A Y VDD VSS
* The controls are A and VDD - A amplified 1000 times. ngspice shortens its step as a switch control
* nears the threshold but lets it overshoot by up to 50 mV, which the gain turns into 50 uV of A.
* Without the gain a switch acted up to one 20 ps step before A reached 0.6 V, and the delay into
* 1 fF came out negative.
edown down VSS A VSS 1000
eup up VSS VDD A 1000

* pull-down 1 kOhm while A is high, pull-up 4 kOhm while A is low
sdown Y VSS down VSS sw_down
sup VDD Y up VSS sw_up
.model sw_down sw vt=600 vh=0 ron=1k roff=1e12
.model sw_up sw vt=600 vh=0 ron=4k roff=1e12

cin A VSS 3f
cint Y VSS 2f
.ends tc_switch_inv
