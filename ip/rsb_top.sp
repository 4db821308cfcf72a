* rsb_top: wiring of the rowsensebuffer blocks
.subckt rsb_top inp inn outp outn iref en g1 g0 vdd vss
Xin  inp inn vbt vbb gta gtb gba gbb vss rsb_input
Xcore gta gtb gba gbb vbt vbb s1 s1b s2 s2b outp outn vrep vdd vss rsb_core
Xota vref vrep vbt vbp vbn pd pdb vdd vss rsb_ota
Xbias iref pd pdb vbb vbn vbp vref vdd vss rsb_bias
Xctrl en g1 g0 s1 s1b s2 s2b pd pdb vdd vss rsb_ctrl
.ends rsb_top
