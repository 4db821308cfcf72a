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
* vref = R3/(R1+R3) * (Vbe + 2*R1/R2 * dVsg). A Vbe that falls with temperature and a Vsg
* difference that rises with it are each scaled by a resistor ratio, so the sheet resistance
* cancels. R3 sets the level and R2 the slope.

* ptat loop
* XPA and XPB run in weak inversion at densities 8:1 (W/L 100 at 2.6 uA), where dVsg is n*Vt*ln 8
* at any current and the loop current is dVsg/R2. XPB's well on its source removes the body effect,
* and the pair is 400 and 3200 um2 because dVsg reaches vref 2.1 times over. XPH cuts their supply
* in power-down. A clamp on their gates instead left 0.4 uA of leakage at ff_hot.
XPH vdds pd vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XPA pa pa vdds vdds sg13_lv_pmos w=200u l=2u ng=20
XPB nb pa rs rs sg13_lv_pmos w=1600u l=2u ng=160
XR2 vdds rs vss rppd w=1u l=100u b=0

* mirror into vref
* The wide upper devices hold both lower drains at one level, as in the reference diode. With
* plain devices vref moved 6 mV from 1.08 to 1.32 V, with these 1.1 mV.
XNBT nb nb nbx vss sg13_lv_nmos w=64u l=4u ng=4
XNB nbx nb vref vss sg13_lv_nmos w=8u l=16u ng=1
XNAT pa nb nax vss sg13_lv_nmos w=64u l=4u ng=4
XNA nax nb vref vss sg13_lv_nmos w=8u l=16u ng=1

* vbe share
* The pnp's Vbe spreads 0.2 mV over the hbt corners. XPE feeds it twice the loop current, of
* which R1 takes about two thirds.
XPE ve pa vdds vdds sg13_lv_pmos w=400u l=2u ng=40
XQ1 vss vss ve pnpMPA a=4p p=8u
XR1 ve vref vss rppd w=1u l=500u b=0
XR3 vref vss vss rppd w=1u l=135.4u b=0
XCR vref vss cap_cmim w=26u l=26u

* start-up
* While the loop is off, XS1 pulls st low and XS3 lifts nb. Once XS2 carries loop current it
* holds st within 30 mV of vdd, which keeps XS3 off.
XS1 st vbn vss vss sg13_lv_nmos w=1u l=16u ng=1
XS2 st pa vdd vdd sg13_lv_pmos w=50u l=1u ng=5
XS3 nb st vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* clamps of the reference
* pa is left free, since no branch conducts with XPH off.
XCLS st pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCLN nb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* power-down
XSW iref pd vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCLB vbb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCLR vref pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCLP vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends rsb_bias
