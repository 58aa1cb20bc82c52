* slew booster: dynamic current source and switched parallel current subtractor
.subckt booster INP INN TAIL CODE0 CODE1 CODE2 CODE3 VBP VBN VDD_BOOST VDD VSS

* dynamic current source
xtail common VBP VDD VDD sg13_lv_pmos w=36u l=1u ng=9 $ nine VBP units, 9 uA
xpairp sidep INP common VDD sg13_lv_pmos w=4u l=0.5u ng=2 $ weak inversion for tail headroom
xpairn siden INN common VDD sg13_lv_pmos w=4u l=0.5u ng=2 $ weak inversion for tail headroom

* sinks, triode while balanced
xsinkp sidep VBN VSS VSS sg13_lv_nmos w=10.8u l=1u ng=9 $ 5.4 VBN units, 0.60 of the tail
xsinkn siden VBN VSS VSS sg13_lv_nmos w=10.8u l=1u ng=9 $ 5.4 VBN units, 0.60 of the tail

* leg unit
* Every leg and residual diode is built from stacks of six 0.2u x 0.13u devices. A stack matches like
* a 0.16 um2 device near strong inversion, while each minimum-length device keeps the high threshold
* of its halo implants, so a bank leaks far less when hot than one long device would.

* residual diode on the INP side
xdiodep_1 sidep sidep diodep_1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=3 $ three leg units, leg gain 5
xdiodep_2 diodep_1 sidep diodep_2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=3 $ three leg units, leg gain 5
xdiodep_3 diodep_2 sidep diodep_3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=3 $ three leg units, leg gain 5
xdiodep_4 diodep_3 sidep diodep_4 VSS sg13_lv_nmos w=0.6u l=0.13u ng=3 $ three leg units, leg gain 5
xdiodep_5 diodep_4 sidep diodep_5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=3 $ three leg units, leg gain 5
xdiodep_6 diodep_5 sidep VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=3 $ three leg units, leg gain 5

* bank on the INP side
xlegp0_1 mirror sidep legp0_1 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weight 1
xlegp0_2 legp0_1 sidep legp0_2 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weight 1
xlegp0_3 legp0_2 sidep legp0_3 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weight 1
xlegp0_4 legp0_3 sidep legp0_4 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weight 1
xlegp0_5 legp0_4 sidep legp0_5 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weight 1
xlegp0_6 legp0_5 sidep legp0 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weight 1
xswitchp0 legp0 CODE0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ one finger a leg unit
xlegp1_1 mirror sidep legp1_1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ weight 2
xlegp1_2 legp1_1 sidep legp1_2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ weight 2
xlegp1_3 legp1_2 sidep legp1_3 VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ weight 2
xlegp1_4 legp1_3 sidep legp1_4 VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ weight 2
xlegp1_5 legp1_4 sidep legp1_5 VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ weight 2
xlegp1_6 legp1_5 sidep legp1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ weight 2
xswitchp1 legp1 CODE1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ one finger a leg unit
xlegp2_1 mirror sidep legp2_1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ weight 4
xlegp2_2 legp2_1 sidep legp2_2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ weight 4
xlegp2_3 legp2_2 sidep legp2_3 VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ weight 4
xlegp2_4 legp2_3 sidep legp2_4 VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ weight 4
xlegp2_5 legp2_4 sidep legp2_5 VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ weight 4
xlegp2_6 legp2_5 sidep legp2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ weight 4
xswitchp2 legp2 CODE2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ one finger a leg unit
xlegp3_1 mirror sidep legp3_1 VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ weight 8
xlegp3_2 legp3_1 sidep legp3_2 VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ weight 8
xlegp3_3 legp3_2 sidep legp3_3 VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ weight 8
xlegp3_4 legp3_3 sidep legp3_4 VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ weight 8
xlegp3_5 legp3_4 sidep legp3_5 VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ weight 8
xlegp3_6 legp3_5 sidep legp3 VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ weight 8
xswitchp3 legp3 CODE3 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ one finger a leg unit

* residual diode on the INN side
xdioden_1 siden siden dioden_1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=3 $ three leg units, leg gain 5
xdioden_2 dioden_1 siden dioden_2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=3 $ three leg units, leg gain 5
xdioden_3 dioden_2 siden dioden_3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=3 $ three leg units, leg gain 5
xdioden_4 dioden_3 siden dioden_4 VSS sg13_lv_nmos w=0.6u l=0.13u ng=3 $ three leg units, leg gain 5
xdioden_5 dioden_4 siden dioden_5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=3 $ three leg units, leg gain 5
xdioden_6 dioden_5 siden VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=3 $ three leg units, leg gain 5

* bank on the INN side
xlegn0_1 mirror siden legn0_1 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weight 1
xlegn0_2 legn0_1 siden legn0_2 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weight 1
xlegn0_3 legn0_2 siden legn0_3 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weight 1
xlegn0_4 legn0_3 siden legn0_4 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weight 1
xlegn0_5 legn0_4 siden legn0_5 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weight 1
xlegn0_6 legn0_5 siden legn0 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weight 1
xswitchn0 legn0 CODE0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ one finger a leg unit
xlegn1_1 mirror siden legn1_1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ weight 2
xlegn1_2 legn1_1 siden legn1_2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ weight 2
xlegn1_3 legn1_2 siden legn1_3 VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ weight 2
xlegn1_4 legn1_3 siden legn1_4 VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ weight 2
xlegn1_5 legn1_4 siden legn1_5 VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ weight 2
xlegn1_6 legn1_5 siden legn1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ weight 2
xswitchn1 legn1 CODE1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ one finger a leg unit
xlegn2_1 mirror siden legn2_1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ weight 4
xlegn2_2 legn2_1 siden legn2_2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ weight 4
xlegn2_3 legn2_2 siden legn2_3 VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ weight 4
xlegn2_4 legn2_3 siden legn2_4 VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ weight 4
xlegn2_5 legn2_4 siden legn2_5 VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ weight 4
xlegn2_6 legn2_5 siden legn2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ weight 4
xswitchn2 legn2 CODE2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ one finger a leg unit
xlegn3_1 mirror siden legn3_1 VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ weight 8
xlegn3_2 legn3_1 siden legn3_2 VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ weight 8
xlegn3_3 legn3_2 siden legn3_3 VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ weight 8
xlegn3_4 legn3_3 siden legn3_4 VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ weight 8
xlegn3_5 legn3_4 siden legn3_5 VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ weight 8
xlegn3_6 legn3_5 siden legn3 VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ weight 8
xswitchn3 legn3 CODE3 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ one finger a leg unit

* mirror into the amplifier tail
xmirror mirror mirror VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6 $ weak inversion, saturated at 0.18 V at ss
xcopy TAIL mirror VDD_BOOST VDD sg13_lv_pmos w=12u l=0.5u ng=6 $ 1:1 copy of the mirror diode

* dead zone at the mirror
* The bleed feeds about 80 nA into the mirror node, so leg current below that, the legs' subthreshold
* leakage when hot among it, is never copied into TAIL. It stands in for a standing current in the
* mirror diode, which would be copied into TAIL too. The mirror gate idles near VDD.
xbleed0 bleed1 VBP VDD VDD sg13_lv_pmos w=0.64u l=1u $ stack of two, 1/12 of a VBP unit
xbleed1 mirror VBP bleed1 VDD sg13_lv_pmos w=0.64u l=1u $ stack of two, 1/12 of a VBP unit

.ends booster
