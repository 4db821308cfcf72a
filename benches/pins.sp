* pins: input levels of en, g1, g0 and sel at the decoder's input buffers (rowsensebuffer)

Vdd vdd 0 {vdd}
Vin pin 0 0
Vhold hold 0 {vdd}

* the swept pin drives its input buffer, the others sit high
Xen pin hold hold hold s1a s1ba s2a s2ba pda pdba m0a m0ba m1a m1ba vdd 0 rsb_ctrl
Xg1 hold pin hold hold s1b s1bb s2b s2bb pdb pdbb m0b m0bb m1b m1bb vdd 0 rsb_ctrl
Xg0 hold hold pin hold s1c s1bc s2c s2bc pdc pdbc m0c m0bc m1c m1bc vdd 0 rsb_ctrl
Xsel hold hold hold pin s1d s1bd s2d s2bd pdd pdbd m0d m0bd m1d m1bd vdd 0 rsb_ctrl

.control
set wr_singlescale
set wr_vecnames
op
let top = v(vdd)
echo "vdd = $&top" > pins_params.txt
dc vin 0 $&top 0.5m
let en_stage = v(xen.xinput1.net1)
let g1_stage = v(xg1.xinput3.net1)
let g0_stage = v(xg0.xinput2.net1)
let sel_stage = v(xsel.xinput4.net1)
let en_pdb = v(pdba)
let g1_s2 = v(s2b)
let g0_s1 = v(s1c)
wrdata pins.txt en_stage g1_stage g0_stage sel_stage en_pdb g1_s2 g0_s1
.endc
.end
