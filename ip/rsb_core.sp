* rsb_core: complementary stacked-NMOS gain core
.subckt rsb_core gta gtb gba gbb vbt vbb s1 s1b s2 s2b outp outn vrep vdd vss

* half A, outp
* every unit is its own instance, because the kit draws mismatch once per instance
* the 0.25 um tops and 0.5 um bottoms are long for single-line linearity
* top follower
XTA1 vdd gta outp vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTA2 vdd gta outp vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTA3 vdd gta outp vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTA4 vdd gta outp vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTA5 vdd gta outp vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTA6 vdd gta outp vss sg13_lv_nmos w=3.76u l=0.25u ng=2

* base segment
XBA1 outp gba vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA2 outp gba vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA3 outp gba vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA4 outp gba vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2

* seg1 and seg2 are 6 and 12 units, not 5 and 10, for the larger coupling loss at the higher codes
* seg1 units
XBA5 outp sa1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA6 outp sa1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA7 outp sa1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA8 outp sa1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA9 outp sa1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBA10 outp sa1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2

* seg2 units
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

* gain-code switches
* the pmos wells sit on vbb, so the passed vbb level sees no body effect
XSA1N gba s1 sa1 vss sg13_lv_nmos w=24u l=0.13u ng=4
XSA1P gba s1b sa1 vbb sg13_lv_pmos w=24u l=0.13u ng=4
XRA1N vbb s1b sa1 vss sg13_lv_nmos w=4u l=0.13u ng=1
XRA1P vbb s1 sa1 vbb sg13_lv_pmos w=4u l=0.13u ng=1
XSA2N gba s2 sa2 vss sg13_lv_nmos w=48u l=0.13u ng=8
XSA2P gba s2b sa2 vbb sg13_lv_pmos w=48u l=0.13u ng=8
XRA2N vbb s2b sa2 vss sg13_lv_nmos w=8u l=0.13u ng=2
XRA2P vbb s2 sa2 vbb sg13_lv_pmos w=8u l=0.13u ng=2

* half B, outn
* top follower
XTB1 vdd gtb outn vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTB2 vdd gtb outn vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTB3 vdd gtb outn vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTB4 vdd gtb outn vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTB5 vdd gtb outn vss sg13_lv_nmos w=3.76u l=0.25u ng=2
XTB6 vdd gtb outn vss sg13_lv_nmos w=3.76u l=0.25u ng=2

* base segment
XBB1 outn gbb vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB2 outn gbb vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB3 outn gbb vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB4 outn gbb vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2

* seg1 units
XBB5 outn sb1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB6 outn sb1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB7 outn sb1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB8 outn sb1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB9 outn sb1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2
XBB10 outn sb1 vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2

* seg2 units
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

* gain-code switches
XSB1N gbb s1 sb1 vss sg13_lv_nmos w=24u l=0.13u ng=4
XSB1P gbb s1b sb1 vbb sg13_lv_pmos w=24u l=0.13u ng=4
XRB1N vbb s1b sb1 vss sg13_lv_nmos w=4u l=0.13u ng=1
XRB1P vbb s1 sb1 vbb sg13_lv_pmos w=4u l=0.13u ng=1
XSB2N gbb s2 sb2 vss sg13_lv_nmos w=48u l=0.13u ng=8
XSB2P gbb s2b sb2 vbb sg13_lv_pmos w=48u l=0.13u ng=8
XRB2N vbb s2b sb2 vss sg13_lv_nmos w=8u l=0.13u ng=2
XRB2P vbb s2 sb2 vbb sg13_lv_pmos w=8u l=0.13u ng=2

* quarter-scale replica
* the halves' own fingers, so the replica's current density is theirs
XTR1 vdd vbt vrep vss sg13_lv_nmos w=1.88u l=0.25u ng=1
XTR2 vdd vbt vrep vss sg13_lv_nmos w=1.88u l=0.25u ng=1
XTR3 vdd vbt vrep vss sg13_lv_nmos w=1.88u l=0.25u ng=1
XBR1 vrep vbb vss vss sg13_lv_nmos w=2.75u l=0.5u ng=1
XBR2 vrep vbb vss vss sg13_lv_nmos w=2.75u l=0.5u ng=1
XBR3 vrep vbb vss vss sg13_lv_nmos w=2.75u l=0.5u ng=1
XBR4 vrep vbb vss vss sg13_lv_nmos w=2.75u l=0.5u ng=1
XBR5 vrep vbb vss vss sg13_lv_nmos w=2.75u l=0.5u ng=1
XBR6 vrep vbb vss vss sg13_lv_nmos w=2.75u l=0.5u ng=1
XBR7 vrep vbb vss vss sg13_lv_nmos w=2.75u l=0.5u ng=1
XBR8 vrep vbb vss vss sg13_lv_nmos w=2.75u l=0.5u ng=1
XBR9 vrep vbb vss vss sg13_lv_nmos w=2.75u l=0.5u ng=1
XBR10 vrep vbb vss vss sg13_lv_nmos w=2.75u l=0.5u ng=1
XBR11 vrep vbb vss vss sg13_lv_nmos w=2.75u l=0.5u ng=1

.ends rsb_core
