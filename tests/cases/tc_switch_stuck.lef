# Size of tc_switch_stuck, the inverter stand-in that never switches, for the characteriser tests only
VERSION 5.8 ;
MACRO tc_switch_stuck
  CLASS CORE ;
  SIZE 0.96 BY 5.04 ;
END tc_switch_stuck
END LIBRARY
