* rsb_bias: reference mirror, bias voltages and common-mode reference (block d)
.subckt rsb_bias iref pd pdb vbb vbn vbp vref vdd vss

* reference diode, 50 uA
* A self-cascode of ten 5 uA fingers a device (w 4 um l 8 um under w 32 um l 4 um a finger). The
* wide upper device sets the lower one's drain at 0.2-0.28 V, and the mirrors below copy that
* drain voltage at any output level, so the pin needs no resistor and stays under 0.5 V.
XN0 nx iref vss vss sg13_lv_nmos w=40u l=8u ng=10
XN0T iref iref nx vss sg13_lv_nmos w=320u l=4u ng=10
* filter to the mirror gates
XRN iref vbn vss rppd w=0.5u l=10u b=0

* pmos reference, 25 uA
* five fingers of the reference pair; the PMOS unit is w 16 um l 8 um at 5 uA
XN1 ny vbn vss vss sg13_lv_nmos w=20u l=8u ng=5
XN1T vbp vbn ny vss sg13_lv_nmos w=160u l=4u ng=5
XP0 vbp vbp vdd vdd sg13_lv_pmos w=80u l=8u ng=5

* bottom-gate bias
* Two units of the core's bottom device as a diode whose drain sits one small drop (XRL)
* below its gate, near the core's output level. XP1 feeds it 44 uA (8.82 PMOS units),
* so each core bottom unit carries about 22 uA. The current was raised 1.2 times because
* at 0 C the common-source half's current swing held single-line THD within 1 dB of the limit.
XB1 nbd vbb vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XB2 nbd vbb vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XRL vbb nbd vss rppd w=0.5u l=3u b=0
XP1 vbb vbp vdd vdd sg13_lv_pmos w=141.12u l=8u ng=7
XCB vbb vss cap_cmim w=45u l=45u

* common-mode reference
* vref = I*R1 + Vgs(XM1) - Vgs(XM2). XP2 sources 70 uA into va, of which XNS takes 20 uA
* through XM2 and XM1 passes 50 uA into R1. The I*R part (0.21 V at tt) follows the sheet
* resistance, the Vgs difference (0.075 V at 0 C, 0.10 V at 105 C) rises with temperature,
* and no part is taken from the supply.
XP2 va vbp vdd vdd sg13_lv_pmos w=224u l=8u ng=14
* XM1 and XM2 are 45 um2 each, for a sigma(Vth) of 0.6 mV, which reaches vref directly.
XM1 va va vrc vss sg13_lv_nmos w=15u l=3u ng=2
XM2 va va vref vss sg13_lv_nmos w=15u l=3u ng=2
XNS vref vbn vss vss sg13_lv_nmos w=16u l=8u ng=4
XR1 vrc vss vss rppd w=2u l=32.3u b=0
XCR vref vss cap_cmim w=26u l=26u

* power-down
XSW iref pd vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCLB vbb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCLR vref pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCLP vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends rsb_bias
