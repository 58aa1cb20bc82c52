nougat-column settled supply current after a full-scale transfer, code 0000 then code 1111
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../spice/nougat_column.spice

.param vdd=1.2
.param per=1500n reset_time=500n
.option method=gear reltol=1e-4

.include supplies.inc

* code 0000 in the first period, 1111 from the second reset_time phase on
vcode code_source 0 pwl(0 0 {per+50n} 0 {per+50.2n} {vdd})
rcode0 code_source code0 10k
rcode1 code_source code1 10k
rcode2 code_source code2 10k
rcode3 code_source code3 10k

vclock clock_source 0 pulse({vdd} 0 {reset_time} 200p 200p {per-reset_time-200p} {per})
rclock clock_source clk 500

* every weight written to 1; every activation high in both periods
vdata data_source 0 pwl(0 0 5n 0 5.2n {vdd})
rdata data_source d 500
vword word_source 0 pwl(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0)
rwl0 word_source wl0 500
rwl1 word_source wl1 500
rwl2 word_source wl2 500
rwl3 word_source wl3 500
rwl4 word_source wl4 500
rwl5 word_source wl5 500
rwl6 word_source wl6 500
rwl7 word_source wl7 500
rwl8 word_source wl8 500
rwl9 word_source wl9 500
rwl10 word_source wl10 500
rwl11 word_source wl11 500
rwl12 word_source wl12 500
rwl13 word_source wl13 500
rwl14 word_source wl14 500
rwl15 word_source wl15 500
vactive active_source 0 pwl(0 0 100n 0 100.2n {vdd} {reset_time+5n} {vdd} {reset_time+5.2n} 0
+ {per+100n} 0 {per+100.2n} {vdd} {per+reset_time+5n} {vdd} {per+reset_time+5.2n} 0)
rx0 active_source x0 500
rx1 active_source x1 500
rx2 active_source x2 500
rx3 active_source x3 500
rx4 active_source x4 500
rx5 active_source x5 500
rx6 active_source x6 500
rx7 active_source x7 500
rx8 active_source x8 500
rx9 active_source x9 500
rx10 active_source x10 500
rx11 active_source x11 500
rx12 active_source x12 500
rx13 active_source x13 500
rx14 active_source x14 500
rx15 active_source x15 500

rload out load 100
cload load 0 1p

xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ d x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ clk code0 code1 code2 code3 iref vref out vdd_pin vss_pin nougat_column

.save v(out) i(vsupply)
.meas tran current_0000 avg i(vsupply) from={per-200n} to={per}
.meas tran current_1111 avg i(vsupply) from={2*per-200n} to={2*per}
.meas tran out_0000 find v(out) at={per-1n}
.meas tran out_1111 find v(out) at={2*per-1n}
.tran 0.2n {2*per} 0 1n
.end
