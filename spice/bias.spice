* bias currents and cascode levels from IREF
.subckt bias IREF VBP VBN VCASN VCASP VDD VSS

* reference, wide-swing NMOS
* long L, 1 uA a finger
xref NREFSOURCE IREF VSS VSS sg13_lv_nmos w=5u l=4u ng=5
* weak inversion cascode
xrefc IREF VCASN NREFSOURCE VSS sg13_lv_nmos w=20u l=1u ng=5

* PMOS reference
* 2 uA copy of xref
xpgate PGATESOURCE IREF VSS VSS sg13_lv_nmos w=2u l=4u ng=2
* as xrefc
xpgatec PGATE VCASN PGATESOURCE VSS sg13_lv_nmos w=8u l=1u ng=2
* long L, 1 uA a finger
xpref PREFSOURCE PGATE VDD VDD sg13_lv_pmos w=16u l=2u ng=2
* weak inversion cascode
xprefc PGATE VCASP PREFSOURCE VDD sg13_lv_pmos w=8u l=1u ng=2

* VBP
* 2 uA copy of xref
xpout POUTSOURCE IREF VSS VSS sg13_lv_nmos w=2u l=4u ng=2
* as xrefc
xpoutc VBP VCASN POUTSOURCE VSS sg13_lv_nmos w=8u l=1u ng=2
* two contract units
xbp VBP VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2

* VBN
* 2 uA copy of xpref
xnout NOUTSOURCE PGATE VDD VDD sg13_lv_pmos w=16u l=2u ng=2
* as xprefc
xnoutc VBN VCASP NOUTSOURCE VDD sg13_lv_pmos w=8u l=1u ng=2
* two contract units
xbn VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=2

* cascode levels
* These two branches hang on IREF alone, so the cascode levels need no start-up.
* 1 uA copy of xref
xcaspi VCASP IREF VSS VSS sg13_lv_nmos w=1u l=4u
* Vsg about Vsg + Vdsat of a unit
xcaspd VCASP VCASP VDD VDD sg13_lv_pmos w=1.5u l=3u
* copy of xcaspd
xcasni VCASN VCASP VDD VDD sg13_lv_pmos w=1.5u l=3u
* Vgs about Vgs + Vdsat of a unit
xcasnd VCASN VCASN VSS VSS sg13_lv_nmos w=0.6u l=4u
.ends
