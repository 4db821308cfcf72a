* rsb_mux: rail selectors between the two input networks and the core's gates
.subckt rsb_mux gta0 gtb0 gba0 gbb0 gta1 gtb1 gba1 gbb1 m0 m0b m1 m1b gta gtb gba gbb vbb vdd vss

* top selectors
* the pmos passes the signal. 7.5 um balances the noise of its Ron, which adds to Rg, against its
* capacitance, which joins the gate's divider and costs code-3 bandwidth at ss_cold
* the nmos only passes the 0 V of power-down, when vbt falls below the pmos threshold, so it is minimum size
XTA0N gta0 m0 gta vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTA0P gta0 m0b gta vdd sg13_lv_pmos w=7.5u l=0.13u ng=1
XTA1N gta1 m1 gta vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTA1P gta1 m1b gta vdd sg13_lv_pmos w=7.5u l=0.13u ng=1
XTB0N gtb0 m0 gtb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTB0P gtb0 m0b gtb vdd sg13_lv_pmos w=7.5u l=0.13u ng=1
XTB1N gtb1 m1 gtb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTB1P gtb1 m1b gtb vdd sg13_lv_pmos w=7.5u l=0.13u ng=1

* bus selectors
* the nmos carries the bus. Near 180 um a wider one adds as much delay in its capacitance as it saves in Ron at ss_cold
* the pmos sees only vbb (0.29 to 0.43 V) as gate drive and barely conducts, so it is small
* the pmos wells sit on vbb, as the gain-code switches' do
XBA0N gba0 m0 gba vss sg13_lv_nmos w=180u l=0.13u ng=24
XBA0P gba0 m0b gba vbb sg13_lv_pmos w=4u l=0.13u ng=1
XBA1N gba1 m1 gba vss sg13_lv_nmos w=180u l=0.13u ng=24
XBA1P gba1 m1b gba vbb sg13_lv_pmos w=4u l=0.13u ng=1
XBB0N gbb0 m0 gbb vss sg13_lv_nmos w=180u l=0.13u ng=24
XBB0P gbb0 m0b gbb vbb sg13_lv_pmos w=4u l=0.13u ng=1
XBB1N gbb1 m1 gbb vss sg13_lv_nmos w=180u l=0.13u ng=24
XBB1P gbb1 m1b gbb vbb sg13_lv_pmos w=4u l=0.13u ng=1

* estimated wire loads, until drawn
* placed beside the core, a few microns from its gates
Cwta gta vss 3f
Cwtb gtb vss 3f
Cwba gba vss 5f
Cwbb gbb vss 5f
.ends rsb_mux
