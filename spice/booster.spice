* slew booster: dynamic current source and switched parallel current subtractor
.subckt booster INP INN TAIL CODE0 CODE1 CODE2 CODE3 VBP VBN VDD_BOOST VDD VSS

* dynamic current source
xtail common VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=5 $ five VBP units, 5 uA
xpairp sidep INP common VDD sg13_lv_pmos w=4u l=0.5u ng=2 $ weak inversion for tail headroom
xpairn siden INN common VDD sg13_lv_pmos w=4u l=0.5u ng=2 $ weak inversion for tail headroom

* sinks, triode while balanced
xsinkp sidep VBN VSS VSS sg13_lv_nmos w=6.4u l=1u ng=4 $ 3.2 VBN units, 0.64 of the tail
xsinkn siden VBN VSS VSS sg13_lv_nmos w=6.4u l=1u ng=4 $ 3.2 VBN units, 0.64 of the tail

* residual diodes
xdiodep sidep sidep VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=3 $ three leg units, leg gain 5; minimum l leaks least hot
xdioden siden siden VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=3 $ three leg units, leg gain 5; minimum l leaks least hot

* bank on the INP side
xlegp0 mirror sidep legp0 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weight 1
xlegp1 mirror sidep legp1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ weight 2
xlegp2 mirror sidep legp2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ weight 4
xlegp3 mirror sidep legp3 VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ weight 8
xswitchp0 legp0 CODE0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ one finger a leg unit
xswitchp1 legp1 CODE1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ one finger a leg unit
xswitchp2 legp2 CODE2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ one finger a leg unit
xswitchp3 legp3 CODE3 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ one finger a leg unit

* bank on the INN side
xlegn0 mirror siden legn0 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weight 1
xlegn1 mirror siden legn1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ weight 2
xlegn2 mirror siden legn2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ weight 4
xlegn3 mirror siden legn3 VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ weight 8
xswitchn0 legn0 CODE0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 $ one finger a leg unit
xswitchn1 legn1 CODE1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=2 $ one finger a leg unit
xswitchn2 legn2 CODE2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=4 $ one finger a leg unit
xswitchn3 legn3 CODE3 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=8 $ one finger a leg unit

* mirror into the amplifier tail
xmirror mirror mirror VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6 $ weak inversion, saturated at 0.18 V at ss
xcopy TAIL mirror VDD_BOOST VDD sg13_lv_pmos w=12u l=0.5u ng=6 $ 1:1 copy of the mirror diode

* dead zone at the mirror
* The bleed feeds about 80 nA into the mirror node, so leg current below that, the legs' subthreshold
* leakage when hot among it, is never copied into TAIL. It stands in for a standing current in the
* mirror diode, which would be copied into TAIL too. The mirror gate idles near VDD, and turn-on
* still takes under 2 ns at every corner because the legs carry microamps once the DCS pair tips.
xbleed0 bleed1 VBP VDD VDD sg13_lv_pmos w=0.64u l=1u $ stack of two, 1/12 of a VBP unit
xbleed1 mirror VBP bleed1 VDD sg13_lv_pmos w=0.64u l=1u $ stack of two, 1/12 of a VBP unit

.ends booster
