* two-phase non-overlapping clock with early PHI1E
.subckt phase_generator CLK PHI1E PHI1E_B PHI1 PHI1_B PHI2 VDD VSS

* clock buffer
XIN1 clock_b CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ light load on the 500 ohm source
XIP1 clock_b CLK VDD VDD sg13_lv_pmos w=1u l=0.13u $ light load on the 500 ohm source
XIN2 clock clock_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ drives one NAND input
XIP2 clock clock_b VDD VDD sg13_lv_pmos w=1u l=0.13u $ drives one NAND input

* PHI1E rises after PHI2 has fallen
XEN1 early_b clock early_stack VSS sg13_lv_nmos w=0.6u l=0.13u $ series pair, clock at the top so the CLK fall is fast
XEN2 early_stack after_transfer VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ series pair
XEP1 early_b clock VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ sets the PHI1E fall after CLK falls
XEP2 early_b after_transfer VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ only the reset edge

* PHI1E and PHI1E_B
* The always-on gate in the true leg stands in for the extra inverter of the complement leg, so the pair crosses together.
XETN early_b VDD early_t VSS sg13_lv_nmos w=0.3u l=0.13u $ matches one inverter delay
XETP early_b VSS early_t VDD sg13_lv_pmos w=0.3u l=0.13u $ matches one inverter delay
XEON PHI1E early_t VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ drives S1 gates and wire
XEOP PHI1E early_t VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives S1 gates and wire
XEMN early_m early_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ first stage of the complement leg
XEMP early_m early_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ first stage of the complement leg
XEBN PHI1E_B early_m VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ drives S1 gates and wire
XEBP PHI1E_B early_m VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives S1 gates and wire

* delay from PHI1E fall
XD1P after_early PHI1E VDD VDD sg13_lv_pmos w=0.3u l=1u $ long L sets the slow rising edge
XD1N after_early PHI1E VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ fast reset edge
XD1C after_early VSS cap_cmim w=3u l=4.2u $ load sets the 1 ns gap at ff, 1.32 V, -20 C

* PHI1 falls after the delayed PHI1E
XFN1 late PHI1E_B late_stack VSS sg13_lv_nmos w=0.6u l=0.13u $ series pair
XFN2 late_stack after_early VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ series pair
XFP1 late PHI1E_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ fast PHI1 rise behind PHI1E
XFP2 late after_early VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ only holds during the delay

* PHI1 and PHI1_B
XLMN late_m late VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ first stage of the true leg
XLMP late_m late VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ first stage of the true leg
XLON PHI1 late_m VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ drives S2 gates and wire
XLOP PHI1 late_m VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives S2 gates and wire
XLTN late VDD late_t VSS sg13_lv_nmos w=0.3u l=0.13u $ matches one inverter delay
XLTP late VSS late_t VDD sg13_lv_pmos w=0.3u l=0.13u $ matches one inverter delay
XLBN PHI1_B late_t VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ drives S2 gates and wire
XLBP PHI1_B late_t VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives S2 gates and wire

* delay from PHI1 fall
XD2P after_late PHI1 VDD VDD sg13_lv_pmos w=0.3u l=1u $ long L sets the slow rising edge
XD2N after_late PHI1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ fast reset edge
XD2C after_late VSS cap_cmim w=3u l=4.2u $ load sets the 1 ns gap at ff, 1.32 V, -20 C

* PHI2
XTN1 transfer_b after_late transfer_stack VSS sg13_lv_nmos w=0.6u l=0.13u $ series pair
XTN2 transfer_stack clock_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ series pair
XTP1 transfer_b after_late VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ only the transfer edge
XTP2 transfer_b clock_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ fast PHI2 fall at the CLK rise
XTON PHI2 transfer_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ drives the offset-cap buffer and wire
XTOP PHI2 transfer_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives the offset-cap buffer and wire

* delay from PHI2 fall
XD3P after_transfer PHI2 VDD VDD sg13_lv_pmos w=0.3u l=1.5u $ long L sets the 0.5 ns reset gap
XD3N after_transfer PHI2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ fast edge at the start of transfer

.ends phase_generator
