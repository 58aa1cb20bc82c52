* two-stage Miller charge amplifier
.subckt amplifier INP INN OUT TAIL VBP VBN VDD_TAIL VDD VSS

* input stage
* 2.7 units of VBP, Is/Cc near 8 V/us
xtail TAIL VBP VDD_TAIL VDD sg13_lv_pmos w=10.8u l=1u ng=3
* weak inversion, 24 um2 for offset; l=1u keeps FIRST's level out of the offset
xinp FIRST INP TAIL VDD sg13_lv_pmos w=24u l=1u ng=4
* matches xinp
xinn MIRROR INN TAIL VDD sg13_lv_pmos w=24u l=1u ng=4

* cascoded mirror load
* The mirror is cascoded because the kit's NMOS loses gain to drain-induced barrier lowering even
* at long L; without it the amplifier has under 60 dB at ff.
* wide, so the boosted tail current leaves the mirror some drain voltage
xcasm MIRROR CASCODE MIRRORSOURCE VSS sg13_lv_nmos w=8u l=1u ng=2
* matches xcasm
xcasf FIRST CASCODE FIRSTSOURCE VSS sg13_lv_nmos w=8u l=1u ng=2
* The mirror gate must follow the booster's current within a few ns, or the first stage keeps
* pulling FIRST down after the slew and the output overshoots, so its gate area is kept small.
* Its W/L of 1 keeps MIRROR low enough at the boosted current that xinn stays saturated and
* xinp steals little of the tail while the output rises, and lowers its transconductance against
* the pair's: its threshold mismatch is the largest share of the input offset. W/L 1.5 gave 1.7 mV
* sigma, W/L 0.67 cut the boost ratio to 2.6 at ff, and a larger gate overshot at ff.
* 6.25 um2 gate, W/L 1 between offset and boosted headroom
xmirm MIRRORSOURCE MIRROR VSS VSS sg13_lv_nmos w=2.5u l=2.5u ng=2
* matches xmirm
xmirf FIRSTSOURCE MIRROR VSS VSS sg13_lv_nmos w=2.5u l=2.5u ng=2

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
* eight units at the load's length
xobias_diode OUTBIAS OUTBIAS VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2

* output stage
* The driver is narrow so that it is nearly off at the lowest level the cascoded mirror can pull
* FIRST to; a wider one keeps sinking the load's current and caps the rising slew. A narrower one
* lifts FIRST above MIRROR, and the pair's drains apart: at 8u FIRST sat 0.23 V above MIRROR, for
* 1.1 mV of systematic offset; at 12u it is 0.15 V and 0.65 mV.
xdrive OUT FIRST VSS VSS sg13_lv_nmos w=12u l=1u ng=3
* 66 units, so code 1111's rising slew stays near 80% of load current over the 1.8 pF on OUT;
* l=0.5u halves its drain capacitance
xload OUT OUTBIAS VDD VDD sg13_lv_pmos w=132u l=0.5u ng=12

* Miller compensation
* 0.30 pF, static slew near 8 V/us
xcc ZERO OUT cap_cmim w=14u l=14u
* 19 kohm, zero near 40 MHz
xrz FIRST ZERO VSS rppd w=0.5u l=36u
.ends
