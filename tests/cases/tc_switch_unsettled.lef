# Size of tc_switch_unsettled, the ideal-switch inverter with a pull-up just too weak to settle, for the characteriser tests only
VERSION 5.8 ;
MACRO tc_switch_unsettled
  CLASS CORE ;
  SIZE 0.96 BY 5.04 ;
END tc_switch_unsettled
END LIBRARY
