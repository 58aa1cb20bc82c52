* known booster for the wire-load generator

.subckt booster_unit TOP GATE BOTTOM VSS
xdevice1 TOP GATE inner1 VSS sg13_lv_nmos w=0.2u l=0.13u
xdevice2 inner1 GATE inner2 VSS sg13_lv_nmos w=0.2u l=0.13u
xdevice3 inner2 GATE inner3 VSS sg13_lv_nmos w=0.2u l=0.13u
xdevice4 inner3 GATE BOTTOM VSS sg13_lv_nmos w=0.2u l=0.13u
.ends booster_unit

.subckt booster INP INN TAIL VDD VSS
xpairp sidep INP TAIL VDD sg13_lv_pmos w=8u l=0.25u $ mirror in a comment is no node
xpairn siden INN TAIL VDD sg13_lv_pmos
+ w=8u l=0.25u
xlegp legp sidep VSS VSS booster_unit
xlegn legn siden VSS VSS booster_unit
xswitchp MIRROR VDD legp VSS sg13_lv_nmos w=0.2u l=0.13u
xswitchn MIRROR VDD legn VSS sg13_lv_nmos w=0.2u l=0.13u
.ends booster
