* rsb_core: the complementary stacked-NMOS gain core (block b)
*
* Two crossed halves and a 1/6-scale replica. Drawn by layout/rsb_core.py (make gds): the
* units of the two halves interleaved in common-centroid rows, the replica at their centre;
* the benches simulate the extracted netlist. In each half two stacked sg13_lv NMOS carry one
* current (about 400 uA): the top device follows its gate (gta, gtb), the bottom device
* amplifies its bus (gba, gbb) as a common-source stage. A half's gain is
*     A = (gm1 + k*gm2) / (gm1 + gmb1 + gds),   G = gm1 + gmb1 + gds,
* where k*gm2 is the transconductance of the bottom segments on the bus. The bottom device is
* a base segment worth gmb1 + gds (code 0: A = 1) plus seg1 = G/3 and seg2 = 2G/3, so code c
* gives A = 1 + c/3 (0, 2.50, 4.44, 6.02 dB). Segments off the bus sit on vbb and keep their
* current, so the operating point does not move with the code.
* Half A drives outp (top: inp, bottom: inn); half B drives outn (top: inn, bottom: inp).
*
* Every device is a separate unit instance: the kit draws its 2 nm length mismatch once per
* instance, so the gm ratio between halves averages over 6 top and 22 bottom units
* (design review R4). Unit devices, at about 400 uA a half:
*   top    w 3.76 um, l 0.25 um, 2 fingers: 69 uA each at tt, gm/Id 9.4
*   bottom w 5.5 um,  l 0.5 um,  2 fingers: 18.8 uA each at tt, Vdsat 0.15 V (0.18 V at ff_hot)
* The lengths are set by linearity under a single-line drive (a rail droop moves only inp):
* then half B's bottom swings by the whole EMF while its top gate is still, a common-source
* stage whose load is a follower, and its distortion falls as the two devices' laws come
* closer. With the first cut's 0.13 um devices THD was -33.9 dBc at tt (docs/failures.md
* F2). A 0.5 um bottom loses most of the short device's drain-voltage dependence, and a
* 0.25 um top is in stronger inversion at a lower Vgs (this kit's threshold falls with
* length), which also lowers vbt by about 40 mV, headroom for the OTA at ss_cold.
* Exploratory transient runs at tt (ideal bias) gave -42.6 dBc at 375 uA and -44.6 dBc at
* 420 uA a half; the thd bench gives -43.2 dBc at tt and -41.7 dBc at ss_cold, the worst
* corner (whole run of signoff/rsb.toml with this core drawn and extracted), and -41.0 dBc at
* the worst crossing, ss, 0 C, 1.08 V, bcs (docs/crossings.md).
* The segments are sized against the bus's coupling loss at their own code (design review
* R3): the bus load grows with the code (segment gates, Cgd seen times 1+A, the switches),
* so seg1 and seg2 carry 6 and 12 units, not 5 and 10, and the base 4.
*
* Gain-code switches (design review R2): they pass the vbb level, 0.33-0.43 V over the
* corners with the 0.5 um bottom. Each is a transmission gate whose PMOS sits in an n-well
* tied to vbb (no body bias); at this level the NMOS carries most of the conduction. The
* bus-side gates carry the signal and are sized against the segment's gate load: at
* ss_cold seg2's measures 73-260 ohm over the bus's +-60 mV and the bus-to-gate pole is at
* 3.5 GHz (Ron*Cseg 46 ps), seg1's 145-520 ohm and 47 ps (review runs switch_ron and
* seg_pole). The vbb-side gates only hold an idle segment's gate at DC and AC ground.
*
* Ports: gta gtb gba gbb  gates and buses from rsb_input
*        vbt vbb          top-gate bias (replica loop) and bottom bias (rsb_bias)
*        s1 s1b s2 s2b    segment selects from rsb_ctrl, static CMOS levels
*        outp outn        outputs to the ADC, 1 pF each
*        vrep             replica output, to the OTA's inverting input
.subckt rsb_core gta gtb gba gbb vbt vbb s1 s1b s2 s2b outp outn vrep vdd vss

* ---- half A: output outp, top gate gta, bottom bus gba ----
* top follower, 6 units
XTA1 vdd gta outp vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTA2 vdd gta outp vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTA3 vdd gta outp vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTA4 vdd gta outp vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTA5 vdd gta outp vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTA6 vdd gta outp vss sg13_lv_nmos w=3.76u l=0.25u ng=2
* base, 4 units, always on the bus: worth gmb1 + gds plus the bus's coupling loss,
* so that code 0 gives unity
XBA1 outp gba vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA2 outp gba vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA3 outp gba vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA4 outp gba vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
* seg1, 6 units (G/3 after the code-1 coupling loss): gate sa1, on the bus at s1,
* on vbb at s1b
XBA5 outp sa1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA6 outp sa1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA7 outp sa1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA8 outp sa1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA9 outp sa1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA10 outp sa1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
* seg2, 12 units (2G/3): gate sa2, on the bus at s2, on vbb at s2b
XBA11 outp sa2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA12 outp sa2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA13 outp sa2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA14 outp sa2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA15 outp sa2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA16 outp sa2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA17 outp sa2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA18 outp sa2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA19 outp sa2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA20 outp sa2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA21 outp sa2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA22 outp sa2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
* gain-code switches of half A: transmission gates, PMOS wells on vbb (no body bias)
XSA1N gba s1 sa1 vss sg13_lv_nmos w=24u l=0.13u ng=4
XSA1P gba s1b sa1 vbb sg13_lv_pmos w=24u l=0.13u ng=4
XRA1N vbb s1b sa1 vss sg13_lv_nmos w=4u l=0.13u ng=1
XRA1P vbb s1 sa1 vbb sg13_lv_pmos w=4u l=0.13u ng=1
XSA2N gba s2 sa2 vss sg13_lv_nmos w=48u l=0.13u ng=8
XSA2P gba s2b sa2 vbb sg13_lv_pmos w=48u l=0.13u ng=8
XRA2N vbb s2b sa2 vss sg13_lv_nmos w=8u l=0.13u ng=2
XRA2P vbb s2 sa2 vbb sg13_lv_pmos w=8u l=0.13u ng=2

* ---- half B: output outn, top gate gtb, bottom bus gbb ----
* top follower, 6 units
XTB1 vdd gtb outn vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTB2 vdd gtb outn vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTB3 vdd gtb outn vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTB4 vdd gtb outn vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTB5 vdd gtb outn vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTB6 vdd gtb outn vss sg13_lv_nmos w=3.76u l=0.25u ng=2
* base, 4 units, always on the bus: worth gmb1 + gds plus the bus's coupling loss,
* so that code 0 gives unity
XBB1 outn gbb vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB2 outn gbb vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB3 outn gbb vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB4 outn gbb vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
* seg1, 6 units (G/3 after the code-1 coupling loss): gate sb1, on the bus at s1,
* on vbb at s1b
XBB5 outn sb1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB6 outn sb1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB7 outn sb1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB8 outn sb1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB9 outn sb1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB10 outn sb1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
* seg2, 12 units (2G/3): gate sb2, on the bus at s2, on vbb at s2b
XBB11 outn sb2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB12 outn sb2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB13 outn sb2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB14 outn sb2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB15 outn sb2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB16 outn sb2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB17 outn sb2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB18 outn sb2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB19 outn sb2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB20 outn sb2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB21 outn sb2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB22 outn sb2 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
* gain-code switches of half B: transmission gates, PMOS wells on vbb (no body bias)
XSB1N gbb s1 sb1 vss sg13_lv_nmos w=24u l=0.13u ng=4
XSB1P gbb s1b sb1 vbb sg13_lv_pmos w=24u l=0.13u ng=4
XRB1N vbb s1b sb1 vss sg13_lv_nmos w=4u l=0.13u ng=1
XRB1P vbb s1 sb1 vbb sg13_lv_pmos w=4u l=0.13u ng=1
XSB2N gbb s2 sb2 vss sg13_lv_nmos w=48u l=0.13u ng=8
XSB2P gbb s2b sb2 vbb sg13_lv_pmos w=48u l=0.13u ng=8
XRB2N vbb s2b sb2 vss sg13_lv_nmos w=8u l=0.13u ng=2
XRB2P vbb s2 sb2 vbb sg13_lv_pmos w=8u l=0.13u ng=2

* ---- replica: 1/6 of a half (1 top unit; bottom 3 devices of 6.72 um = 22/18 of a unit) ----
* The same top/bottom width ratio, lengths and current density as the halves (halves:
* 6 x 3.76 um over 22 x 5.5 um; replica: 3.76 um over 3 x 6.72 um, the same ratio within
* 0.1%), so when the loop holds vrep at vref the halves' outputs sit at the same common
* mode. Its bottom sits on vbb like an idle segment; its top gate is vbt itself.
XTR1 vdd vbt vrep vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XBR1 vrep vbb vss vss sg13_lv_nmos w=6.72u l=0.5u ng=2
XBR2 vrep vbb vss vss sg13_lv_nmos w=6.72u l=0.5u ng=2
XBR3 vrep vbb vss vss sg13_lv_nmos w=6.72u l=0.5u ng=2

.ends rsb_core
