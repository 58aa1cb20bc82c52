* nougat_column: sixteen compute cells on one column line, read out by the charge amplifier
.include compute_cell.spice
.include phase_generator.spice
.include feedback_network.spice
.include bias.spice
.include amplifier.spice
.include booster.spice
.include column_core.spice

.subckt nougat_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ D X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ CLK CODE0 CODE1 CODE2 CODE3 IREF VREF OUT VDD VSS

* compute cells
xcell0 WL0 D X0 col VDD VSS compute_cell
xcell1 WL1 D X1 col VDD VSS compute_cell
xcell2 WL2 D X2 col VDD VSS compute_cell
xcell3 WL3 D X3 col VDD VSS compute_cell
xcell4 WL4 D X4 col VDD VSS compute_cell
xcell5 WL5 D X5 col VDD VSS compute_cell
xcell6 WL6 D X6 col VDD VSS compute_cell
xcell7 WL7 D X7 col VDD VSS compute_cell
xcell8 WL8 D X8 col VDD VSS compute_cell
xcell9 WL9 D X9 col VDD VSS compute_cell
xcell10 WL10 D X10 col VDD VSS compute_cell
xcell11 WL11 D X11 col VDD VSS compute_cell
xcell12 WL12 D X12 col VDD VSS compute_cell
xcell13 WL13 D X13 col VDD VSS compute_cell
xcell14 WL14 D X14 col VDD VSS compute_cell
xcell15 WL15 D X15 col VDD VSS compute_cell

* clock phases
xphase CLK phi1e phi1e_b phi1 phi1_b phi2 VDD VSS phase_generator

* feedback capacitors and reset switches
xfeedback col OUT VREF phi1e phi1e_b phi1 phi1_b phi2 VDD VSS feedback_network

* charge amplifier, booster and bias
xcore IREF VREF col OUT CODE0 CODE1 CODE2 CODE3 VDD VDD VDD VSS column_core

* estimated wire loads
* The column line runs past all sixteen cells, about 120 um of Metal2 beside the cap array.
xwire_col col VSS cparasitic c=20f
xwire_out OUT VSS cparasitic c=15f
xwire_phi1e phi1e VSS cparasitic c=8f
xwire_phi1e_b phi1e_b VSS cparasitic c=8f
xwire_phi1 phi1 VSS cparasitic c=8f
xwire_phi1_b phi1_b VSS cparasitic c=8f
xwire_phi2 phi2 VSS cparasitic c=8f
.ends nougat_column
