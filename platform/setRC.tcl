# layer and wire RC of the kit's platform, read in place
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
