* tc_switch_stuck: inverter stand-in whose output is held low whatever A does, for the characteriser tests
.subckt tc_switch_stuck A Y VDD VSS
rhold Y VSS 1k
cin A VSS 3f
cint Y VSS 2f
.ends tc_switch_stuck
