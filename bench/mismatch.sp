nougat-column mismatch sample of the whole column: counts 0, 8 and 16 after a written pattern
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerRES.lib res_typ_mismatch
.include ../spice/nougat_column.spice

.param vdd=1.2 code=0
.param per={code == 15 ? 400n : 1000n}
.option method=gear reltol=1e-4

.include supplies.inc
.include codes.inc

* bench clock, high for reset
vclock clock_source 0 pulse({vdd} 0 {per/2} 200p 200p {per/2-200p} {per})
rclock clock_source clk 500

.include mismatch_stimulus.inc

* output load
rload out load 100
cload load 0 1p

xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ d x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ clk code0 code1 code2 code3 iref vref out vdd_pin vss_pin nougat_column

.tran 0.2n {4*per} 0 1n
.end
