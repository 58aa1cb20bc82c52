* column_core: amplifier, slew booster and static bias
.subckt column_core IREF INP INN OUT CODE0 CODE1 CODE2 CODE3 VDD VSS
xbias IREF vbp vbn vcasn vcasp VDD VSS bias
xamplifier INP INN OUT tail vbp vbn VDD VSS amplifier
xbooster INP INN tail CODE0 CODE1 CODE2 CODE3 vbp vbn VDD VSS booster

* estimated wire loads, dropped once the core is drawn
xwire_tail tail VSS cparasitic c=8f
xwire_vbp vbp VSS cparasitic c=10f
xwire_vbn vbn VSS cparasitic c=10f
.ends column_core
