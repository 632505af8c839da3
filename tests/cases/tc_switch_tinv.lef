# Size of tc_switch_tinv, the ideal-switch three-state inverter, for the characteriser tests only
VERSION 5.8 ;
MACRO tc_switch_tinv
  CLASS CORE ;
  SIZE 1.92 BY 5.04 ;
END tc_switch_tinv
END LIBRARY
