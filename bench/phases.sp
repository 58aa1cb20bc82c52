nougat-column clock phases: phase generator driving the feedback network's switches, one period
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../spice/nougat_column.spice

.param vdd=1.2
.param period=400n
.option method=gear reltol=1e-4

.include supplies.inc

* bench clock, high for reset, one transfer phase
vclock clock_source 0 pwl(0 {vdd} {period/2} {vdd} {period/2+200p} 0 {period} 0 {period+200p} {vdd})
rclock clock_source clk 500

xphase clk phi1e phi1e_b phi1 phi1_b phi2 vdd_pin vss_pin phase_generator

* loads as in the column: the switches, the offset-cap driver and the phase wires
xfeedback col out vref phi1e phi1e_b phi1 phi1_b phi2 vdd_pin vss_pin feedback_network
xwire_phi1e phi1e vss_pin cparasitic c=8f
xwire_phi1e_b phi1e_b vss_pin cparasitic c=8f
xwire_phi1 phi1 vss_pin cparasitic c=8f
xwire_phi1_b phi1_b vss_pin cparasitic c=8f
xwire_phi2 phi2 vss_pin cparasitic c=8f

* column line and output near their working levels
xcell_caps col vss_pin cap_cmim w=16u l=16u
rout_level vref out 20k
cout_load out 0 1p

* every edge at half the supply
.meas tran clock_fall when v(clk)={vdd/2} fall=1
.meas tran clock_rise when v(clk)={vdd/2} rise=1
.meas tran phi1e_fall when v(phi1e)={vdd/2} fall=1
.meas tran phi1e_b_rise when v(phi1e_b)={vdd/2} rise=1
.meas tran phi1_fall when v(phi1)={vdd/2} fall=1
.meas tran phi1_b_rise when v(phi1_b)={vdd/2} rise=1
.meas tran phi2_rise when v(phi2)={vdd/2} rise=1
.meas tran phi2_fall when v(phi2)={vdd/2} fall=1
.meas tran phi1e_rise when v(phi1e)={vdd/2} rise=1
.meas tran phi1e_b_fall when v(phi1e_b)={vdd/2} fall=1
.meas tran phi1_rise when v(phi1)={vdd/2} rise=1
.meas tran phi1_b_fall when v(phi1_b)={vdd/2} fall=1
.tran 0.02n {period+40n} 0 0.05n
.end
