* rh_fill_4: rails, guard bars and wells only
.subckt rh_fill_4 VDD VSS
.ends rh_fill_4
