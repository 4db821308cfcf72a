* rsb_top: wiring of the rowsensebuffer blocks
.subckt rsb_top inp0 inn0 inp1 inn1 outp outn iref en g1 g0 sel vdd vss
Xin0 inp0 inn0 vbt vbb gta0 gtb0 gba0 gbb0 vss rsb_input
Xin1 inp1 inn1 vbt vbb gta1 gtb1 gba1 gbb1 vss rsb_input
Xmux gta0 gtb0 gba0 gbb0 gta1 gtb1 gba1 gbb1 m0 m0b m1 m1b gta gtb gba gbb vbb vdd vss rsb_mux
Xcore gta gtb gba gbb vbt vbb s1 s1b s2 s2b outp outn vrep vdd vss rsb_core
Xota vref vrep vbt vbp vbn pd pdb vdd vss rsb_ota
Xbias iref pd pdb vbb vbn vbp vref vdd vss rsb_bias
Xctrl en g1 g0 sel s1 s1b s2 s2b pd pdb m0 m0b m1 m1b vdd vss rsb_ctrl
.ends rsb_top
