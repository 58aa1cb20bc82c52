* feedback network: Cf, Coff with its driver, reset switches S1 and S2
.subckt feedback_network COL OUT VREF PHI1E PHI1E_B PHI1 PHI1_B PHI2 VDD VSS

* feedback cap, 30 units
* Top plates face COL and bottom plates face OUT, so the larger bottom-plate parasitic loads the amplifier output and not the summing node.
XCF1 COL OUT cap_cmim w=4u l=4u
XCF2 COL OUT cap_cmim w=4u l=4u
XCF3 COL OUT cap_cmim w=4u l=4u
XCF4 COL OUT cap_cmim w=4u l=4u
XCF5 COL OUT cap_cmim w=4u l=4u
XCF6 COL OUT cap_cmim w=4u l=4u
XCF7 COL OUT cap_cmim w=4u l=4u
XCF8 COL OUT cap_cmim w=4u l=4u
XCF9 COL OUT cap_cmim w=4u l=4u
XCF10 COL OUT cap_cmim w=4u l=4u
XCF11 COL OUT cap_cmim w=4u l=4u
XCF12 COL OUT cap_cmim w=4u l=4u
XCF13 COL OUT cap_cmim w=4u l=4u
XCF14 COL OUT cap_cmim w=4u l=4u
XCF15 COL OUT cap_cmim w=4u l=4u
XCF16 COL OUT cap_cmim w=4u l=4u
XCF17 COL OUT cap_cmim w=4u l=4u
XCF18 COL OUT cap_cmim w=4u l=4u
XCF19 COL OUT cap_cmim w=4u l=4u
XCF20 COL OUT cap_cmim w=4u l=4u
XCF21 COL OUT cap_cmim w=4u l=4u
XCF22 COL OUT cap_cmim w=4u l=4u
XCF23 COL OUT cap_cmim w=4u l=4u
XCF24 COL OUT cap_cmim w=4u l=4u
XCF25 COL OUT cap_cmim w=4u l=4u
XCF26 COL OUT cap_cmim w=4u l=4u
XCF27 COL OUT cap_cmim w=4u l=4u
XCF28 COL OUT cap_cmim w=4u l=4u
XCF29 COL OUT cap_cmim w=4u l=4u
XCF30 COL OUT cap_cmim w=4u l=4u

* offset cap, 2.5 units
* Bottom plates on COL like the cells' caps, so Coff tracks Cu in the ratio.
XCO1 offset COL cap_cmim w=4u l=4u
XCO2 offset COL cap_cmim w=4u l=4u
XCO3 offset COL cap_cmim w=4u l=2u

* offset cap driver
XBN1 offset_b PHI2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ light load on PHI2
XBP1 offset_b PHI2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ light load on PHI2
XBN2 offset offset_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ settles 62 fF to the rail in a few ns at ss
XBP2 offset offset_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ settles 62 fF to the rail in a few ns at ss

* S1, COL to VREF
* COL sits near 0.35 V, so the NMOS carries the conduction and the PMOS mainly cancels feedthrough.
XS1N COL PHI1E VREF VSS sg13_lv_nmos w=0.6u l=0.13u $ small for injection; loop absorbs its charge
XS1P COL PHI1E_B VREF VDD sg13_lv_pmos w=0.3u l=0.13u $ barely conducts at 0.35 V

* S2, COL to OUT
XS2N COL PHI1 OUT VSS sg13_lv_nmos w=0.6u l=0.13u $ small for injection; keeps the reset-loop pole above 30 MHz
XS2P COL PHI1_B OUT VDD sg13_lv_pmos w=0.6u l=0.13u $ equal width so its overlap feedthrough cancels the NMOS

.ends feedback_network
