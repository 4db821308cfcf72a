* rsb_mux: rail selectors between the two input networks and the core's gates
.subckt rsb_mux gta0 gtb0 gba0 gbb0 gta1 gtb1 gba1 gbb1 m0 m0b m1 m1b gta gtb gba gbb vbb vdd vss

* top selectors
* the nmos passes the 0 V of power-down, when vbt falls below the pmos threshold
XTA0N gta0 m0 gta vss sg13_lv_nmos w=4u l=0.13u ng=1
XTA0P gta0 m0b gta vdd sg13_lv_pmos w=16u l=0.13u ng=2
XTA1N gta1 m1 gta vss sg13_lv_nmos w=4u l=0.13u ng=1
XTA1P gta1 m1b gta vdd sg13_lv_pmos w=16u l=0.13u ng=2
XTB0N gtb0 m0 gtb vss sg13_lv_nmos w=4u l=0.13u ng=1
XTB0P gtb0 m0b gtb vdd sg13_lv_pmos w=16u l=0.13u ng=2
XTB1N gtb1 m1 gtb vss sg13_lv_nmos w=4u l=0.13u ng=1
XTB1P gtb1 m1b gtb vdd sg13_lv_pmos w=16u l=0.13u ng=2

* bus selectors
* the pmos wells sit on vbb, as the gain-code switches' do
XBA0N gba0 m0 gba vss sg13_lv_nmos w=150u l=0.13u ng=20
XBA0P gba0 m0b gba vbb sg13_lv_pmos w=150u l=0.13u ng=20
XBA1N gba1 m1 gba vss sg13_lv_nmos w=150u l=0.13u ng=20
XBA1P gba1 m1b gba vbb sg13_lv_pmos w=150u l=0.13u ng=20
XBB0N gbb0 m0 gbb vss sg13_lv_nmos w=150u l=0.13u ng=20
XBB0P gbb0 m0b gbb vbb sg13_lv_pmos w=150u l=0.13u ng=20
XBB1N gbb1 m1 gbb vss sg13_lv_nmos w=150u l=0.13u ng=20
XBB1P gbb1 m1b gbb vbb sg13_lv_pmos w=150u l=0.13u ng=20

* estimated wire loads, until drawn
Cwta gta vss 10f
Cwtb gtb vss 10f
Cwba gba vss 20f
Cwbb gbb vss 20f
.ends rsb_mux
