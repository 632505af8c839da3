* tc_switch_tinv: ideal-switch three-state inverter that stands in for an extracted netlist in the characteriser tests
* Z = !A while EN = 1, else Z floats. EN reaches the output switches through two RC delays, one for each
* side, and a node like an inner EN_N is charged from VDD while the enable is low, so the enable and
* disable delays and the energy of a whole enable cycle follow from the resistors and capacitors
* alone. Every switch acts when its control crosses 0.6 V, half the typical supply; the model ignores
* the corner.
.subckt tc_switch_tinv A EN Z VDD VSS
* data controls, amplified as in tc_switch_inv so that a switch acts within 50 uV of 0.6 V
edata_dn data_dn VSS A VSS 1000
edata_up data_up VSS VDD A 1000

* enable paths: 20 kOhm x 5 fF to the pull-up, 5 kOhm x 5 fF to the pull-down
ebuffer en_buffered VSS EN VSS 1
rdelay_up en_buffered en_up 20k
cdelay_up en_up VSS 5f
rdelay_dn en_buffered en_dn 5k
cdelay_dn en_dn VSS 5f
egate_up gate_up VSS en_up VSS 1000
egate_dn gate_dn VSS en_dn VSS 1000
egate_off gate_off VSS VDD en_up 1000

* pull-up 4 kOhm and pull-down 1 kOhm, each in series with a 1 Ohm enable switch
sdata_up VDD node_up data_up VSS sw_up
senable_up node_up Z gate_up VSS sw_enable
sdata_dn Z node_dn data_dn VSS sw_dn
senable_dn node_dn VSS gate_dn VSS sw_enable

* the inner node: 4 fF charged through 20 kOhm while the pull-up enable is off, emptied while it is on
sinner_up VDD inner gate_off VSS sw_inner
sinner_dn inner VSS gate_up VSS sw_inner
cinner inner VSS 4f

.model sw_up sw vt=600 vh=0 ron=4k roff=1e12
.model sw_dn sw vt=600 vh=0 ron=1k roff=1e12
.model sw_enable sw vt=600 vh=0 ron=1 roff=1e12
.model sw_inner sw vt=600 vh=0 ron=20k roff=1e12

cin_a A VSS 3f
cin_en EN VSS 3f
cint Z VSS 2f
.ends tc_switch_tinv
