* rsb_ctrl: gain-code and enable decoder in the kit's sg13g2 standard cells
* generated from the routed netlist build/flow/results/ihp-sg13g2/rsb_ctrl/base/6_final.v (make flow)
* by python3 flow/rsb_ctrl_sp.py ip/rsb_ctrl.sp, do not edit
.subckt rsb_ctrl en g1 g0 sel s1 s1b s2 s2b pd pdb m0 m0b m1 m1b vdd vss
* synthesised logic
X_0_ net4 net1 vdd vss sg13g2_inv_1
X_1_ net6 net1 net2 vdd vss sg13g2_nand2_1
X_2_ net7 net1 net3 vdd vss sg13g2_and2_1
X_3_ net8 net1 net3 vdd vss sg13g2_nand2_1
X_4_ net5 net1 net2 vdd vss sg13g2_and2_1
X_5_ net10 net1 net9 vdd vss sg13g2_nand2_1
X_6_ net11 net1 net9 vdd vss sg13g2_and2_1
* input buffers
Xinput4 net9 sel vdd vss sg13g2_buf_1
Xinput1 net1 en vdd vss sg13g2_buf_1
Xinput2 net2 g0 vdd vss sg13g2_buf_1
Xinput3 net3 g1 vdd vss sg13g2_buf_1
* output buffers
Xoutput5 pdb net1 vdd vss sg13g2_buf_1
Xoutput6 s1 net5 vdd vss sg13g2_buf_1
Xoutput7 s1b net6 vdd vss sg13g2_buf_1
* placement buffers
Xplace10 s2b net8 vdd vss sg13g2_buf_2
Xplace11 s2 net7 vdd vss sg13g2_buf_2
Xplace12 pd net4 vdd vss sg13g2_buf_4
Xtmp1 m0 net10 vdd vss sg13g2_buf_4
Xtmp2 m1b net10 vdd vss sg13g2_buf_4
Xtmp3 m1 net11 vdd vss sg13g2_buf_4
Xtmp4 m0b net11 vdd vss sg13g2_buf_4
.ends rsb_ctrl
