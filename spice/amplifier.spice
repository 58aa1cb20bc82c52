* two-stage Miller charge amplifier
.subckt amplifier INP INN OUT TAIL VBP VBN VDD_TAIL VDD VSS

* input stage
* 2.7 units of VBP, Is/Cc near 7 V/us
xtail TAIL VBP VDD_TAIL VDD sg13_lv_pmos w=10.8u l=1u ng=3
* weak inversion, 10 um2 for offset
xinp FIRST INP TAIL VDD sg13_lv_pmos w=16u l=0.6u ng=4
* matches xinp
xinn MIRROR INN TAIL VDD sg13_lv_pmos w=16u l=0.6u ng=4

* cascoded mirror load
* The mirror is cascoded because the kit's NMOS loses gain to drain-induced barrier lowering even
* at long L; without it the amplifier has under 60 dB at ff.
* low Vgs for swing at FIRST
xcasm MIRROR CASCODE MIRRORSOURCE VSS sg13_lv_nmos w=4u l=1u
* matches xcasm
xcasf FIRST CASCODE FIRSTSOURCE VSS sg13_lv_nmos w=4u l=1u
* long L for matching
xmirm MIRRORSOURCE MIRROR VSS VSS sg13_lv_nmos w=4u l=3u
* matches xmirm
xmirf FIRSTSOURCE MIRROR VSS VSS sg13_lv_nmos w=4u l=3u

* cascode level
* one unit of VBP
xcasp CASCODE VBP VDD VDD sg13_lv_pmos w=4u l=1u
* sets mirror Vds near Vdsat
xcasd CASCODE CASCODE VSS VSS sg13_lv_nmos w=0.6u l=4u

* output stage bias
* The load has its own line from VBN so that OUT, coupling through the load's gate-drain capacitance,
* does not kick VBP and starve the tail.
* eight VBN units, 8 uA
xobias_sink OUTBIAS VBN VSS VSS sg13_lv_nmos w=16u l=1u ng=8
* eight VBP units
xobias_diode OUTBIAS OUTBIAS VDD VDD sg13_lv_pmos w=32u l=1u ng=8

* output stage
* Vgs keeps xcasf saturated at ff
xdrive OUT FIRST VSS VSS sg13_lv_nmos w=16u l=1u ng=4
* 48 units, slews ahead of the boosted first stage
xload OUT OUTBIAS VDD VDD sg13_lv_pmos w=192u l=1u ng=48

* Miller compensation
* 0.39 pF, Is/Cc near 7 V/us
xcc ZERO OUT cap_cmim w=16u l=16u
* 19 kohm, zero near 20 MHz
xrz FIRST ZERO VSS rppd w=0.5u l=36u
.ends
