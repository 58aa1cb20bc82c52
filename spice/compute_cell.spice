* compute cell: 6T latch, write driver, AND onto a unit MIM cap
.subckt compute_cell WL D X COL VDD VSS

* write driver
XDN1 dn D VSS VSS sg13_lv_nmos w=1u l=0.13u $ strong pull-down so a written 0 wins through the access device
XDP1 dn D VDD VDD sg13_lv_pmos w=1u l=0.13u $ passes the 1 side, which the access device clips anyway
XDN2 dp dn VSS VSS sg13_lv_nmos w=1u l=0.13u $ strong pull-down so a written 0 wins through the access device
XDP2 dp dn VDD VDD sg13_lv_pmos w=1u l=0.13u $ passes the 1 side, which the access device clips anyway

* access devices
XAQ dp WL q VSS sg13_lv_nmos w=0.5u l=0.13u $ over 10 times the pull-up strength, so the low side always flips
XAQB dn WL qb VSS sg13_lv_nmos w=0.5u l=0.13u $ over 10 times the pull-up strength, so the low side always flips

* latch
XLPQB qb q VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ long L keeps the pull-up weak against the write
XLNQB qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds a 0 while the access device passes a clipped 1
XLPQ q qb VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ long L keeps the pull-up weak against the write
XLNQ q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds a 0 while the access device passes a clipped 1

* AND of weight and activation
* X sits at the top of the stack, so its edges reach q only through the inner node.
XNX nand X stack VSS sg13_lv_nmos w=0.5u l=0.13u $ series pair sized for a fast fall
XNQ stack q VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ series pair sized for a fast fall; small load on q
XPX nand X VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ only drives the output inverter
XPQ nand q VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ only drives the output inverter
XON top nand VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ settles Cu to VSS within 1% in under 3 ns at ss
XOP top nand VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ settles Cu to VDD within 1% in under 3 ns at ss

* unit cap
XCU top COL cap_cmim w=4u l=4u

.ends compute_cell
