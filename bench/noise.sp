nougat-column output noise: column core and feedback network held in transfer, .noise about the operating point
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../spice/nougat_column.spice

.param vdd=1.2 code=15

.include supplies.inc
.include codes.inc

* phase pins held in transfer
vphi1e phi1e 0 0
vphi1e_b phi1e_b 0 {vdd}
vphi1 phi1 0 0
vphi1_b phi1_b 0 {vdd}
vphi2 phi2 0 {vdd}

xcore iref vref col out code0 code1 code2 code3 vdd_pin vdd_pin vdd_pin vss_pin column_core
xfeedback col out vref phi1e phi1e_b phi1 phi1_b phi2 vdd_pin vss_pin feedback_network

* Nothing but Cf ties the column line to the loop in transfer, so a bench-only resistor sets its DC level.
* Its own noise is written beside the total so that the measure can take it out.
rdc out col 100meg

* cell caps, their top plates held low by the AND outputs
xcell_cap0 vss_pin col cap_cmim w=4u l=4u
xcell_cap1 vss_pin col cap_cmim w=4u l=4u
xcell_cap2 vss_pin col cap_cmim w=4u l=4u
xcell_cap3 vss_pin col cap_cmim w=4u l=4u
xcell_cap4 vss_pin col cap_cmim w=4u l=4u
xcell_cap5 vss_pin col cap_cmim w=4u l=4u
xcell_cap6 vss_pin col cap_cmim w=4u l=4u
xcell_cap7 vss_pin col cap_cmim w=4u l=4u
xcell_cap8 vss_pin col cap_cmim w=4u l=4u
xcell_cap9 vss_pin col cap_cmim w=4u l=4u
xcell_cap10 vss_pin col cap_cmim w=4u l=4u
xcell_cap11 vss_pin col cap_cmim w=4u l=4u
xcell_cap12 vss_pin col cap_cmim w=4u l=4u
xcell_cap13 vss_pin col cap_cmim w=4u l=4u
xcell_cap14 vss_pin col cap_cmim w=4u l=4u
xcell_cap15 vss_pin col cap_cmim w=4u l=4u
xwire_col col vss_pin cparasitic c=20f
xwire_out out vss_pin cparasitic c=15f

rload out load 100
cload load 0 1p

.control
op
let column = v(col)
let reference = v(vref)
let supply_pin = v(vdd_pin)
let ground_pin = v(vss_pin)
print column reference supply_pin ground_pin

* The noise input needs an AC magnitude, and only the output noise is used.
alter vreference acmag = 1

* Densities in V/sqrt(Hz), which the measure expects, whatever an init file set.
unset sqrnoise
noise v(out) vreference dec 40 1k 1g 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum onoise_rdc
.endc
.end
