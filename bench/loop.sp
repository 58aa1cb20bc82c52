nougat-column loop gain: column core and feedback network, Tian injection at the output, both phases
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../spice/nougat_column.spice

.param vdd=1.2 code=0
.param phase=1 inject=0

.include supplies.inc
.include codes.inc

* phase pins held: phase=1 is reset, phase=0 transfer
vphi1e phi1e 0 {vdd*phase}
vphi1e_b phi1e_b 0 {vdd*(1-phase)}
vphi1 phi1 0 {vdd*phase}
vphi1_b phi1_b 0 {vdd*(1-phase)}
vphi2 phi2 0 {vdd*(1-phase)}

xcore iref vref col out_core code0 code1 code2 code3 vdd_pin vdd_pin vdd_pin vss_pin column_core

* break at the output: series voltage probe and shunt current probe
vprobe out out_core dc 0 ac {1-inject}
iprobe 0 out_core dc 0 ac {inject}

xfeedback col out vref phi1e phi1e_b phi1 phi1_b phi2 vdd_pin vss_pin feedback_network

* In transfer nothing but Cf ties the column line to the loop, so a bench-only resistor sets its DC level.
rdc out col {phase > 0.5 ? 1e15 : 100meg}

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
foreach phase 1 0
  alterparam phase = $phase
  alterparam inject = 0
  reset
  op
  let column_{$phase} = v(col)
  let reference_{$phase} = v(vref)
  print column_{$phase} reference_{$phase}
  ac dec 40 1k 1g
  wrdata loop_voltage_{$phase}.txt v(out) v(out_core)
  alterparam inject = 1
  reset
  ac dec 40 1k 1g
  wrdata loop_current_{$phase}.txt i(vprobe)
end
.endc
.end
