* rsb_input: AC coupling and bias of the four gate paths, damping of the top gates
.subckt rsb_input inp inn vbt vbb gta gtb gba gbb vss
* every MIM's bottom plate (MINUS) faces the sense line, whose 50 ohm source swamps its substrate parasitic

* top paths
* Cc 4.5 pF holds the divider against the gate (about 20 fF) and the top selectors' share
* it is larger than the divider alone needs because it also shunts Rb's noise current at 10 MHz
XCta nta inp cap_cmim w=55u l=55u
XCtb ntb inn cap_cmim w=55u l=55u
* Rb 150 kohm, 680 ns
XRbta nta vbt vss rppd w=0.5u l=295u
XRbtb ntb vbt vss rppd w=0.5u l=295u
* Rg 200 ohm outweighs the follower's negative gate resistance behind 10 nH (about -90 ohm near 6.5 GHz)
XRgta nta gta vss rppd w=1u l=0.5u
XRgtb ntb gtb vss rppd w=1u l=0.5u

* bottom paths
* Cc 17.5 pF, raised from 12.2 pF by the bus selectors' share of the divider, so code 3 keeps its gain margin
* it is no larger because its bottom-plate parasitic slows the input pins
XCba gba inn cap_cmim w=108u l=108u
XCbb gbb inp cap_cmim w=108u l=108u
* Rb 39 kohm gives the top path's 680 ns, so a step leaves one droop, not two
XRbba gba vbb vss rppd w=0.5u l=76u
XRbbb gbb vbb vss rppd w=0.5u l=76u
* no Rg, because the bus selector's Ron takes its place and a common-source gate has no negative resistance to damp

* estimated wire loads, until drawn
* bottom-plate parasitic, 5% of Cc
Cpta inp vss 227f
Cptb inn vss 227f
Cpba inn vss 875f
Cpbb inp vss 875f
* routing to the selectors beside the core
Cwta gta vss 10f
Cwtb gtb vss 10f
Cwba gba vss 20f
Cwbb gbb vss 20f
* bias nets, about 200 um
Cwvt vbt vss 25f
Cwvb vbb vss 25f
.ends rsb_input
