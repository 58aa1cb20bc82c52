* two-stage Miller charge amplifier
.subckt amplifier INP INN OUT TAIL VBP VBN VDD VSS
* VBN is not used here; the port keeps the bias bus the same on every core block.

* input stage
* 2.7 units of VBP
xtail TAIL VBP VDD VDD sg13_lv_pmos w=10.8u l=1u ng=3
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

* output stage
* Vgs keeps xcasf saturated at ff
xdrive OUT FIRST VSS VSS sg13_lv_nmos w=12u l=1u ng=3
* 36 units for boosted slew at ss
xload OUT VBP VDD VDD sg13_lv_pmos w=144u l=1u ng=36

* Miller compensation
* 0.39 pF, Is/Cc near 7 V/us
xcc ZERO OUT cap_cmim w=16u l=16u
* 19 kohm, zero near 20 MHz
xrz FIRST ZERO VSS rppd w=0.5u l=36u
.ends
