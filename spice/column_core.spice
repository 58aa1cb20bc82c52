* column_core: amplifier, slew booster and static bias
* VDD_TAIL and VDD_BOOST feed only the tail source and the booster's copy, so a bench can read
* those two currents at a pin once the core is extracted. The column ties both to VDD.
.subckt column_core IREF INP INN OUT CODE0 CODE1 CODE2 CODE3 VDD_TAIL VDD_BOOST VDD VSS
xbias IREF vbp vbn vcasn vcasp VDD VSS bias
xamplifier INP INN OUT tail vbp vbn VDD_TAIL VDD VSS amplifier
xbooster INP INN tail CODE0 CODE1 CODE2 CODE3 vbp vbn vcasn VDD_BOOST VDD VSS booster
.ends column_core
