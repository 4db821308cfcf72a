* rsb_bias: reference mirror, bottom-gate bias, common-mode reference and OTA biases (block d)
*
* The bench's (or the accelerator's) 50 uA flows from vdd into iref. From it:
*   vbn  the node of ten NMOS diodes w=1u l=1u, 5 uA each: an NMOS w=1u l=1u at vbn carries 5 uA
*   vbp  the node of a PMOS diode w=4u l=1u at 5 uA: a PMOS w=4u l=1u at vbp carries 5 uA
*   vbb  the gate bias of the core's bottom devices (w=5.5u l=0.5u ng=2): about 18.5 uA per
*        unit at Vds = vref at tt, i.e. about 400 uA per half of 22 units
*   vref 0.29 V at tt (0.27 V at 0 C, 0.32 V at 105 C): a level that rises with temperature
*        on a small tap shared between the supply and the reference (see below)
* pd high (pdb low; 0/vdd CMOS levels from rsb_ctrl) diverts iref to vss and clamps vbn, vbb,
* vref to vss and vbp to vdd.
*
* The first cut's block runs (0.13 um bottom, vref of the reference alone) put the iref pin at
* 0.69-0.88 V over the corners, which leaves the reference's source 0.20 V at ss_cold. The
* whole circuit's figures are the benches'.
.subckt rsb_bias iref pd pdb vbb vbn vbp vref vdd vss

* ---- reference diodes ----
* ten separate units (each its own mismatch draw): l=1u for matching and output resistance; w=1u
* puts 5 uA in moderate inversion (Vgs 0.42 V tt, 0.48 V ss_cold)
XN0a vbn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1
XN0b vbn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1
XN0c vbn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1
XN0d vbn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1
XN0e vbn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1
XN0f vbn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1
XN0g vbn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1
XN0h vbn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1
XN0i vbn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1
XN0j vbn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1
* RC: 7.2 kohm (260 ohm/sq, 28 sq) between the pin and the diodes, so iref sits 0.36 V above vbn
* and biases XNC's gate
XRC iref vbn vss rppd w=0.5u l=14u b=0

* ---- PMOS reference: one NMOS unit (5 uA) pulls from the PMOS diode XP0 ----
* This kit's l=1u NMOS gains about 10% of current from Vds 0.4 V to 0.8 V (a diode-to-0.8 V mirror
* run gave 5.59 uA for 5 uA), and vbp moves from 0.51 V (ss_cold) to 0.87 V (ff_hot). XNC, a
* cascode gated at iref, holds XN1's drain within 0.1 V of vbn at every corner: XN1 then gave
* 4.92 to 5.14 uA over the corners, against 5.05 to 5.76 uA without it.
XN1 nc vbn vss vss sg13_lv_nmos w=1u l=1u ng=1
* w=4u l=0.5u: 5 uA at Vgs near 0.36 V (tt), so that 50 uA * RC less its Vgs leaves XN1 at vbn
XNC vbp iref nc vss sg13_lv_nmos w=4u l=0.5u ng=1
* PMOS diode, w=4u l=1u: 5 uA at Vsg 0.52 V tt, 0.57 V ss_cold; the OTA tail, one such unit, keeps
* 0.30 V of Vsd at ss_cold (its Vdsat there 0.17 V)
XP0 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* ---- vbb ----
* Two units of the core's bottom device (w 5.5 um, l 0.5 um) as a diode whose drain sits one
* small resistor drop (XRL) below its gate, so its Vds is near the core's 0.30 V output common
* mode (vbb is about 0.36 V at tt). The long device depends little on Vds, so the drop only
* trims the last few per cent. Two separate instances average two mismatch draws.
XB1 nbd vbb vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XB2 nbd vbb vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
* RL: 1.7 kohm (w 0.5 um, l 3 um), 0.06 V at 36 uA
XRL vbb nbd vss rppd w=0.5u l=3u b=0
* feed: 7.35 vbp units (w in 4.2 um fingers, about the PMOS diode's 4 um finger), about 37 uA;
* the core's bottom unit then carries 18.8 uA at tt, 413 uA a half (ac bench's operating
* point), 17.3 uA at ss_cold and 20.7 uA at ff_hot
XP1 vbb vbp vdd vdd sg13_lv_pmos w=29.4u l=1u ng=7
* decoupling: 3.1 pF (45 um square at 1.5 fF/um2) holds vbb against the idle segments' gate
* coupling and the bottom paths' Rb
XCB vbb vss cap_cmim w=45u l=45u

* ---- vref ----
* vref sets the output common mode (the replica loop holds vrep at vref). It is the sum of a
* level that rises with temperature and a small level shared between the supply and the
* reference current:
*   vref = vrc + dV,  vrc = vdd * R/16R + I * (15R || R),  dV = Vgs(XM1) - Vgs(XM2)
* What it has to meet (single-line THD at code 3 and the replica's op, runs with an ideal
* vref in place of this network, docs/failures.md F10): the hot bottoms need 0.30 V or more
* (ff at 105 C: -41.8 dBc at 0.29 V, -43.3 dBc at 0.30 V), ff at 0 C and 1.08 V needs 0.26 V
* or more (-41.7 dBc there), ss at 0 C and 1.08 V wants 0.30 V or less for the top gate's
* headroom (vbt = vref + Vgs_top), and the output common mode must stay within 0.25-0.35 V.
* A level of the supply and the sheet resistance alone moves 10% at the crossings (low
* supply with bcs resistors, high supply with wcs), which was the failing case: both fall
* at ff, 105 C, 1.08 V, bcs (design review T5). Here vrc carries only half of vref, and dV
* carries the rest with no dependence on either: two NMOS at 5 uA whose densities differ 8
* times, in moderate inversion, give about 0.12 V at 0 C and 0.16 V at 105 C (+0.37 mV/K),
* within 4 mV across the process corners. The op of the whole circuit (schematic) put the
* output common mode at 0.278 V (ss_cold) to 0.324 V (ff_hot) at the five corners, and at
* 0.261 V (ff, 0 C, 1.08 V, bcs) to 0.344 V (ff, 105 C, 1.32 V, wcs) over the crossings.
* XP2: one 5 uA PMOS unit into the diode XM1, whose source sits on vrc
XP2 va vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* XM1 w 2 um l 1 um and XM2 w 16 um l 1 um (8 times XM1's width, 4 fingers of 4 um) at the
* same 5 uA: dV = Vgs1 - Vgs2. l = 1 um for matching: sigma(Vth) 2.8 mV (XM1) and 1.0 mV
* (XM2), so dV, a common-mode level, moves about 3 mV (1 sigma) with mismatch. Both bulks
* on vss: the body effect of their raised sources is in the figures above.
XM1 va va vrc vss sg13_lv_nmos w=2u l=1u ng=1
XM2 vdd va vref vss sg13_lv_nmos w=16u l=1u ng=4
* XNS: the 5 uA sink of the follower XM2, one vbn unit (Vds 0.26-0.34 V, above its 0.1 V
* Vdsat)
XNS vref vbn vss vss sg13_lv_nmos w=1u l=1u ng=1
* vrc: R to vss and 15R to vdd, sixteen equal rppd units (w 0.5 um, l 16.7 um, 2 legs,
* 17.6 kohm), so the tap's ratio is set by matching, not by the sheet resistance:
*   vrc = 1.2 V/16 + 5 uA * 16.5 kohm = 0.075 + 0.083 = 0.158 V at tt
XRR vrc vss vss rppd w=0.5u l=16.7u b=1
XRT1 rt1 rt2 vss rppd w=0.5u l=16.7u b=1
XRT2 rt2 rt3 vss rppd w=0.5u l=16.7u b=1
XRT3 rt3 rt4 vss rppd w=0.5u l=16.7u b=1
XRT4 rt4 rt5 vss rppd w=0.5u l=16.7u b=1
XRT5 rt5 rt6 vss rppd w=0.5u l=16.7u b=1
XRT6 rt6 rt7 vss rppd w=0.5u l=16.7u b=1
XRT7 rt7 rt8 vss rppd w=0.5u l=16.7u b=1
XRT8 rt8 rt9 vss rppd w=0.5u l=16.7u b=1
XRT9 rt9 rt10 vss rppd w=0.5u l=16.7u b=1
XRT10 rt10 rt11 vss rppd w=0.5u l=16.7u b=1
XRT11 rt11 rt12 vss rppd w=0.5u l=16.7u b=1
XRT12 rt12 rt13 vss rppd w=0.5u l=16.7u b=1
XRT13 rt13 rt14 vss rppd w=0.5u l=16.7u b=1
XRT14 rt14 rt15 vss rppd w=0.5u l=16.7u b=1
XRT15 rt15 vrc vss rppd w=0.5u l=16.7u b=1
* the tap's 4.7 uA stops in power-down: a PMOS switch at the top of the string (gate pd),
* about 1 kohm on, against 280 kohm
XPT rt1 pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 1 pF on vref (26 um square): with the follower's 1/gm it filters the OTA's non-inverting
* input
XCR vref vss cap_cmim w=26u l=26u

* ---- power-down (pd and its complement pdb from rsb_ctrl) ----
* diverts the 50 uA to vss: w=4u leaves iref at 7-11 mV, so XNC and the diodes are off
XSW iref pd vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* clamps: they carry no DC current once iref is diverted, minimum devices
XCLN vbn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCLB vbb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCLR vref pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCLP vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends rsb_bias
