nougat-column slew rate at each code: column core and feedback network, sixteen cells' charge stepped both ways
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../spice/nougat_column.spice

.param vdd=1.2 code=0
.param reset_time=150n hold=220n
.option method=gear reltol=1e-4

.include supplies.inc
.include codes.inc

* phases as the phase generator gives them, with 1.5 ns gaps
vphi1e phi1e_source 0 pwl(0 {vdd} {reset_time} {vdd} {reset_time+0.2n} 0)
vphi1e_b phi1e_b_source 0 pwl(0 0 {reset_time} 0 {reset_time+0.2n} {vdd})
vphi1 phi1_source 0 pwl(0 {vdd} {reset_time+1.5n} {vdd} {reset_time+1.7n} 0)
vphi1_b phi1_b_source 0 pwl(0 0 {reset_time+1.5n} 0 {reset_time+1.7n} {vdd})
vphi2 phi2_source 0 pwl(0 0 {reset_time+3n} 0 {reset_time+3.2n} {vdd})
rphi1e phi1e_source phi1e 500
rphi1e_b phi1e_b_source phi1e_b 500
rphi1 phi1_source phi1 500
rphi1_b phi1_b_source phi1_b 500
rphi2 phi2_source phi2 500

* cell top plates: high in reset_time, low at the transfer step, high again a hold later
vtops tops_source 0 pwl(0 {vdd} {reset_time+5n} {vdd} {reset_time+5.2n} 0 {reset_time+5n+hold} 0 {reset_time+5.2n+hold} {vdd})
rtops tops_source tops 30
xcell_cap0 tops col cap_cmim w=4u l=4u
xcell_cap1 tops col cap_cmim w=4u l=4u
xcell_cap2 tops col cap_cmim w=4u l=4u
xcell_cap3 tops col cap_cmim w=4u l=4u
xcell_cap4 tops col cap_cmim w=4u l=4u
xcell_cap5 tops col cap_cmim w=4u l=4u
xcell_cap6 tops col cap_cmim w=4u l=4u
xcell_cap7 tops col cap_cmim w=4u l=4u
xcell_cap8 tops col cap_cmim w=4u l=4u
xcell_cap9 tops col cap_cmim w=4u l=4u
xcell_cap10 tops col cap_cmim w=4u l=4u
xcell_cap11 tops col cap_cmim w=4u l=4u
xcell_cap12 tops col cap_cmim w=4u l=4u
xcell_cap13 tops col cap_cmim w=4u l=4u
xcell_cap14 tops col cap_cmim w=4u l=4u
xcell_cap15 tops col cap_cmim w=4u l=4u
xwire_col col vss_pin cparasitic c=20f

* booster current read at its own supply pin
vboost_sense vdd_pin vdd_boost 0
xcore iref vref col out code0 code1 code2 code3 vdd_pin vdd_boost vdd_pin vss_pin column_core
xfeedback col out vref phi1e phi1e_b phi1 phi1_b phi2 vdd_pin vss_pin feedback_network
xwire_out out vss_pin cparasitic c=15f

rload out load 100
cload load 0 1p

.meas tran step_rise when v(tops_source)={vdd/2} fall=1
.meas tran step_fall when v(tops_source)={vdd/2} rise=1
.tran 0.2n {reset_time+5n+2*hold} 0 0.5n

.control
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $value
  reset
  run
  wrdata slew_{$value}.txt v(out) i(vboost_sense)
end
.endc
.end
