* rh_fill_8: rails, guard bars and wells only
.subckt rh_fill_8 VDD VSS
.ends rh_fill_8
