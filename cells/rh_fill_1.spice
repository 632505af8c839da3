* rh_fill_1: rails, guard bars and wells only
.subckt rh_fill_1 VDD VSS
.ends rh_fill_1
