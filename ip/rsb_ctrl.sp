* rsb_ctrl: gain-code, enable and rail-select decoder in the kit's sg13g2 standard cells
* generated from the routed netlist build/flow/results/ihp-sg13g2/rsb_ctrl/base/6_final.v (make flow)
* by python3 flow/rsb_ctrl_sp.py ip/rsb_ctrl.sp, do not edit
.subckt rsb_ctrl en g1 g0 sel s1 s1b s2 s2b pd pdb m0 m0b m1 m1b vdd vss
* synthesised logic
X_0_ net7 net1 vdd vss sg13g2_inv_1
X_1_ net9 net1 net2 vdd vss sg13g2_nand2_1
X_2_ net6 net1 net4 vdd vss sg13g2_and2_1
X_3_ net5 net4 net1 vdd vss sg13g2_nand2_2
X_4_ net10 net1 net3 vdd vss sg13g2_and2_1
X_5_ net11 net1 net3 vdd vss sg13g2_nand2_1
X_6_ net8 net1 net2 vdd vss sg13g2_and2_1
* input buffers
Xinput1 net1 en vdd vss sg13g2_buf_1
Xinput2 net2 g0 vdd vss sg13g2_buf_1
Xinput3 net3 g1 vdd vss sg13g2_buf_1
Xinput4 net4 sel vdd vss sg13g2_buf_1
* output buffers
Xoutput10 pdb net1 vdd vss sg13g2_buf_1
Xoutput11 s1 net8 vdd vss sg13g2_buf_1
Xoutput12 s1b net9 vdd vss sg13g2_buf_1
Xoutput6 m0b net6 vdd vss sg13g2_buf_1
Xoutput8 m1b net5 vdd vss sg13g2_buf_1
* placement buffers
Xplace15 pd net7 vdd vss sg13g2_buf_4
Xplace16 m1 net6 vdd vss sg13g2_buf_8
Xplace17 m0 net5 vdd vss sg13g2_buf_8
Xplace18 s2b net11 vdd vss sg13g2_buf_2
Xplace19 s2 net10 vdd vss sg13g2_buf_2
.ends rsb_ctrl
