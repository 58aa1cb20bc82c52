nougat-column input offset: column core in unity feedback at VREF, one mismatch sample
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerRES.lib res_typ_mismatch
.include ../spice/nougat_column.spice

.param vdd=1.2 code=15

.include supplies.inc
.include codes.inc

rload out load 100
cload load 0 1p

* unity feedback, the inverting input on the output
* tail and booster currents read at their own supply pins
vtail_sense vdd_pin vdd_tail 0
vboost_sense vdd_pin vdd_boost 0
xdut iref vref out out code0 code1 code2 code3 vdd_tail vdd_boost vdd_pin vss_pin column_core

.save v(out) v(vref) i(vtail_sense) i(vboost_sense)
.meas tran out_volts avg v(out) from=0.8u to=1u
.meas tran reference_volts avg v(vref) from=0.8u to=1u
.meas tran booster_current avg i(vboost_sense) from=0.8u to=1u
.meas tran tail_current avg i(vtail_sense) from=0.8u to=1u
.tran 5n 1u
.end
