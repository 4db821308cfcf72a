* rsb_bias: reference mirror, bias voltages and common-mode reference
.subckt rsb_bias iref pd pdb vbb vbn vbp vref vdd vss

* reference diode, 50 uA
* the upper device holds the lower drain, which every mirror copies, so the pin needs no resistor
XN0 nx iref vss vss sg13_lv_nmos w=40u l=8u ng=10
XN0T iref iref nx vss sg13_lv_nmos w=320u l=4u ng=10
* mirror gate filter
XRN iref vbn vss rppd w=0.5u l=10u b=0

* pmos reference, 25 uA
XN1 ny vbn vss vss sg13_lv_nmos w=20u l=8u ng=5
XN1T vbp vbn ny vss sg13_lv_nmos w=160u l=4u ng=5
XP0 vbp vbp vdd vdd sg13_lv_pmos w=80u l=8u ng=5

* bottom-gate bias
XB1 nbd vbb vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XB2 nbd vbb vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
* drain near the output level
XRL vbb nbd vss rppd w=0.5u l=3u b=0
* XP1 gives about 22 uA a core bottom unit, the density that single-line THD needs at 0 C
XP1 vbb vbp vdd vdd sg13_lv_pmos w=141.12u l=8u ng=7
XCB vbb vss cap_cmim w=45u l=45u

* common-mode reference
* vref = R3/(R1+R3) * (Vbe + 2*R1/R2 * dVsg), which holds only resistor ratios, so the sheet resistance cancels

* ptat loop
* supply header, off in power-down
XPH vdds pd vdd vdd sg13_lv_pmos w=20u l=1u ng=2
* 8:1 in weak inversion for dVsg = n*Vt*ln 8, and large because vref carries dVsg 2.1 times over
XPA pa pa vdds vdds sg13_lv_pmos w=200u l=2u ng=20
XPB nb pa rs rs sg13_lv_pmos w=1600u l=2u ng=160
XR2 vdds rs vss rppd w=1u l=100u b=0

* mirror into vref
* self-cascodes as in the reference diode, so vref does not follow the supply
XNBT nb nb nbx vss sg13_lv_nmos w=64u l=4u ng=4
XNB nbx nb vref vss sg13_lv_nmos w=8u l=16u ng=1
XNAT pa nb nax vss sg13_lv_nmos w=64u l=4u ng=4
XNA nax nb vref vss sg13_lv_nmos w=8u l=16u ng=1

* vbe share
XPE ve pa vdds vdds sg13_lv_pmos w=400u l=2u ng=40
XQ1 vss vss ve pnpMPA a=4p p=8u
XR1 ve vref vss rppd w=1u l=500u b=0
XR3 vref vss vss rppd w=1u l=135.4u b=0
XCR vref vss cap_cmim w=26u l=26u

* start-up circuit
* XS1 pulls st low and XS3 lifts nb while the loop is off, then XS2 holds st near vdd and XS3 off
XS1 st vbn vss vss sg13_lv_nmos w=1u l=16u ng=1
XS2 st pa vdd vdd sg13_lv_pmos w=50u l=1u ng=5
XS3 nb st vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* reference clamps
* pa needs no clamp, since no branch conducts with XPH off
XCLS st pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCLN nb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* power-down clamps
XSW iref pd vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XCLB vbb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCLR vref pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCLP vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends rsb_bias
