# Size of tc_switch_settles, the ideal-switch inverter with a pull-up just strong enough to settle, for the characteriser tests only
VERSION 5.8 ;
MACRO tc_switch_settles
  CLASS CORE ;
  SIZE 0.96 BY 5.04 ;
END tc_switch_settles
END LIBRARY
