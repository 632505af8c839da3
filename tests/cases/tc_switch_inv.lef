# Size of tc_switch_inv, the ideal-switch inverter, for the characteriser tests only
VERSION 5.8 ;
MACRO tc_switch_inv
  CLASS CORE ;
  SIZE 0.96 BY 5.04 ;
END tc_switch_inv
END LIBRARY
