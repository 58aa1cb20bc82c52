* known column_core for the wiring measure: two booster units, sums stated in tests/test_wiring.py
.subckt column_core IREF INP INN OUT CODE0 CODE1 CODE2 CODE3 VDD_TAIL VDD_BOOST VDD VSS
* diode unit on sidep, inner nodes labelled
X0 xbooster_sidep xbooster_sidep xbooster_xdiodep1_inner1 VSS sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u
X1 xbooster_xdiodep1_inner1 xbooster_sidep xbooster_xdiodep1_inner2 VSS sg13_lv_nmos w=0.2u l=0.13u
X2 xbooster_xdiodep1_inner2 xbooster_sidep xbooster_xdiodep1_inner3 VSS sg13_lv_nmos w=0.2u l=0.13u
X3 xbooster_xdiodep1_inner3 xbooster_sidep VSS VSS sg13_lv_nmos w=0.2u l=0.13u
* leg unit on siden, inner nodes unlabelled, out of order and with drains and sources swapped
X4 net_13_0_n43_14 xbooster_siden net_12_40_n43_14 VSS sg13_lv_nmos w=0.2u l=0.13u
X5 VSS xbooster_siden net_13_60_n43_14 VSS sg13_lv_nmos w=0.2u l=0.13u
X6 net_12_40_n43_14 xbooster_siden xbooster_legn0 VSS sg13_lv_nmos
+ w=0.2u l=0.13u
X7 net_13_0_n43_14 xbooster_siden net_13_60_n43_14 VSS sg13_lv_nmos w=0.2u l=0.13u
X8 xbooster_legn0 CODE0 xbooster_mirror VSS sg13_lv_nmos w=0.2u l=0.13u
X9 xbooster_mirror xbooster_mirror VDD VDD sg13_lv_pmos w=2u l=0.25u
X10 tail xbooster_mirror VDD_BOOST VDD sg13_lv_pmos w=0.8u l=0.25u
X11 xamplifier_first INP tail VDD sg13_lv_pmos w=6u l=1u
X12 xamplifier_mirror INN tail VDD sg13_lv_pmos w=6u l=1u
X13 OUT xamplifier_first VSS VSS sg13_lv_nmos w=4u l=1u
X14 VSS VSS VSS VSS sg13_lv_nmos w=0.2u l=0.13u
X15 xamplifier_zero OUT cap_cmim w=14u l=14u
X16 xamplifier_first xamplifier_zero VSS rppd w=0.5u l=36u
Rfloat0 net_1_1_n17_51 0 1e15
* side nodes
Cw0 xbooster_sidep VSS 1e-14
Cw1 VDD xbooster_sidep 2.5e-15
Cw2 xbooster_sidep xbooster_siden 1.5e-15
Cw3 xbooster_siden VSS 6e-15
* mirror and amplifier
Cw4 xbooster_mirror VSS 2e-14
Cw5 tail xbooster_mirror 3e-15
Cw6 tail VSS 4e-15
Cw7 INN VSS 1.25e-15
Cw8 VSS INP 2.25f
Cw9 OUT VSS 3e-14
Cw10 xamplifier_first OUT 5e-16
* inner stack nodes
Cw11 xbooster_xdiodep1_inner1 VSS 1e-15
Cw12 xbooster_xdiodep1_inner2 xbooster_sidep 2e-15
Cw13 VSS xbooster_xdiodep1_inner3 1.5e-15
Cw14 net_12_40_n43_14 VSS 2e-15
Cw15 net_13_0_n43_14 xbooster_siden 4e-15 $ also on siden
Cw16 net_13_0_n43_14 net_13_60_n43_14 2e-15
Cw17 net_13_60_n43_14 VSS 1e-15
.ends column_core
