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
xdut iref vref out out code0 code1 code2 code3 vdd_pin vss_pin column_core

.save v(out) v(vref) @n.xdut.xbooster.xcopy.nsg13_lv_pmos[ids] @n.xdut.xamplifier.xtail.nsg13_lv_pmos[ids]
.meas tran out_volts avg v(out) from=1.5u to=2u
.meas tran reference_volts avg v(vref) from=1.5u to=2u
.meas tran booster_current avg @n.xdut.xbooster.xcopy.nsg13_lv_pmos[ids] from=1.5u to=2u
.meas tran tail_current avg @n.xdut.xamplifier.xtail.nsg13_lv_pmos[ids] from=1.5u to=2u
.tran 1n 2u
.end
