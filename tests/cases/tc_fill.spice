* tc_fill: rails, guard bars and wells only
.subckt tc_fill VDD VSS
.ends tc_fill
