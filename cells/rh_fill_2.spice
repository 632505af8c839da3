* rh_fill_2: rails, guard bars and wells only
.subckt rh_fill_2 VDD VSS
.ends rh_fill_2
