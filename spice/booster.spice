* slew booster: dynamic current source and switched parallel current subtractor

* one leg unit: four minimum-length devices in series on one gate
* A stack matches like a 0.1 um2 device, while each device keeps the high threshold of its halo
* implants, so a bank leaks far less when hot than one long device would. Four devices need about
* 0.5 V on the gate, which sets the side node's swing.
.subckt booster_unit TOP GATE BOTTOM VSS
xdevice1 TOP GATE inner1 VSS sg13_lv_nmos w=0.2u l=0.13u
xdevice2 inner1 GATE inner2 VSS sg13_lv_nmos w=0.2u l=0.13u
xdevice3 inner2 GATE inner3 VSS sg13_lv_nmos w=0.2u l=0.13u
xdevice4 inner3 GATE BOTTOM VSS sg13_lv_nmos w=0.2u l=0.13u
.ends booster_unit

.subckt booster INP INN TAIL CODE0 CODE1 CODE2 CODE3 VBP VBN VCASN VDD_BOOST VDD VSS

* dynamic current source
* 15 uA so that the side node rises 0.45 V in about 4 ns
xtail common VBP VDD VDD sg13_lv_pmos w=60u l=1u ng=15 $ fifteen VBP units, 4 um fingers as the bias draws them
xpairp sidep INP common VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ weak inversion; 8 um2 keeps its offset near 1.4 mV
xpairn siden INN common VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ weak inversion; 8 um2 keeps its offset near 1.4 mV

* sink reference
* The sinks copy a VBP unit through their own cascoded diode, so their share of the DCS tail is a
* ratio of like devices. Biased from VBN, the share moved with the corner and the dead zone shrank
* to 7 mV at ss, 1.32 V, -20 C.
xreplica_source reference VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2 $ two VBP units, as in the DCS tail
xreplica_cascode reference VCASN reference_sink VSS sg13_lv_nmos w=4u l=0.5u ng=2 $ as a fifth of a sink cascode
xreplica_sink reference_sink reference VSS VSS sg13_lv_nmos w=8u l=2u ng=2 $ 16 um2: its mismatch moves both sinks

* cascoded sinks
* The cascode holds the sink's drain near 0.1 V, so the sink keeps its share of the tail while the
* side node rises and the whole difference charges it. Both sinks sit in triode at balance.
xcascp sidep VCASN sinkp VSS sg13_lv_nmos w=20u l=0.5u ng=4 $ wide, so it never limits the sink
xsinkp sinkp reference VSS VSS sg13_lv_nmos w=39.04u l=2u ng=16 $ 4.9 times the replica, dead zone 18 to 35 mV; 2.44 um fingers
xcascn siden VCASN sinkn VSS sg13_lv_nmos w=20u l=0.5u ng=4 $ wide, so it never limits the sink
xsinkn sinkn reference VSS VSS sg13_lv_nmos w=39.04u l=2u ng=16 $ 4.9 times the replica, dead zone 18 to 35 mV; 2.44 um fingers

* residual diode on the INP side, three units for a leg gain of 5
xdiodep1 sidep sidep VSS VSS booster_unit
xdiodep2 sidep sidep VSS VSS booster_unit
xdiodep3 sidep sidep VSS VSS booster_unit

* bank on the INP side
* Each switch sits above its leg, so a leg that is switched off draws no charge from the mirror
* when its side node rises.
xlegp0_1 legp0 sidep VSS VSS booster_unit
xswitchp0 mirror CODE0 legp0 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ one finger a leg unit
xlegp1_1 legp1 sidep VSS VSS booster_unit
xlegp1_2 legp1 sidep VSS VSS booster_unit
xswitchp1 mirror CODE1 legp1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ one finger a leg unit
xlegp2_1 legp2 sidep VSS VSS booster_unit
xlegp2_2 legp2 sidep VSS VSS booster_unit
xlegp2_3 legp2 sidep VSS VSS booster_unit
xlegp2_4 legp2 sidep VSS VSS booster_unit
xswitchp2 mirror CODE2 legp2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ one finger a leg unit
xlegp3_1 legp3 sidep VSS VSS booster_unit
xlegp3_2 legp3 sidep VSS VSS booster_unit
xlegp3_3 legp3 sidep VSS VSS booster_unit
xlegp3_4 legp3 sidep VSS VSS booster_unit
xlegp3_5 legp3 sidep VSS VSS booster_unit
xlegp3_6 legp3 sidep VSS VSS booster_unit
xlegp3_7 legp3 sidep VSS VSS booster_unit
xlegp3_8 legp3 sidep VSS VSS booster_unit
xswitchp3 mirror CODE3 legp3 VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ one finger a leg unit

* residual diode on the INN side
xdioden1 siden siden VSS VSS booster_unit
xdioden2 siden siden VSS VSS booster_unit
xdioden3 siden siden VSS VSS booster_unit

* bank on the INN side
xlegn0_1 legn0 siden VSS VSS booster_unit
xswitchn0 mirror CODE0 legn0 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ one finger a leg unit
xlegn1_1 legn1 siden VSS VSS booster_unit
xlegn1_2 legn1 siden VSS VSS booster_unit
xswitchn1 mirror CODE1 legn1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ one finger a leg unit
xlegn2_1 legn2 siden VSS VSS booster_unit
xlegn2_2 legn2 siden VSS VSS booster_unit
xlegn2_3 legn2 siden VSS VSS booster_unit
xlegn2_4 legn2 siden VSS VSS booster_unit
xswitchn2 mirror CODE2 legn2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ one finger a leg unit
xlegn3_1 legn3 siden VSS VSS booster_unit
xlegn3_2 legn3 siden VSS VSS booster_unit
xlegn3_3 legn3 siden VSS VSS booster_unit
xlegn3_4 legn3 siden VSS VSS booster_unit
xlegn3_5 legn3 siden VSS VSS booster_unit
xlegn3_6 legn3 siden VSS VSS booster_unit
xlegn3_7 legn3 siden VSS VSS booster_unit
xlegn3_8 legn3 siden VSS VSS booster_unit
xswitchn3 mirror CODE3 legn3 VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ one finger a leg unit

* mirror into the amplifier tail
* Short channels keep the mirror gate near 30 fF, so the legs move it within a few ns at every code.
xmirror mirror mirror VDD VDD sg13_lv_pmos w=6u l=0.25u ng=1 $ takes the legs' 33 uA at code 1111
xcopy TAIL mirror VDD_BOOST VDD sg13_lv_pmos w=1.6u l=0.25u ng=1 $ 0.27 of the legs, 8.9 uA at code 1111

* standing current in the mirror diode
* About 0.15 uA keeps the mirror gate near threshold, so even code 0001's leg current moves the copy
* at once. Its copy adds about 40 nA to the tail in both codes.
xstanding mirror VBN VSS VSS sg13_lv_nmos w=0.4u l=4u $ 0.1 of a VBN unit, long for its drain swing

.ends booster
