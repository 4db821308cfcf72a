* rsb_input: AC coupling, bias and gate damping of the four gate paths
.subckt rsb_input inp inn vbt vbb gta gtb gba gbb vss
* every MIM's bottom plate (MINUS) faces the sense line, whose 50 ohm source swamps its substrate parasitic

* top paths
* Cc 2 pF is 100 times the follower's bootstrapped gate load (about 20 fF), a 1% loss alike in both halves
XCta nta inp cap_cmim w=36.5u l=36.5u
XCtb ntb inn cap_cmim w=36.5u l=36.5u
* Rb 150 kohm, 300 ns
XRbta nta vbt vss rppd w=0.5u l=295u
XRbtb ntb vbt vss rppd w=0.5u l=295u
* Rg 200 ohm outweighs the follower's negative gate resistance behind 10 nH (about -90 ohm near 6.5 GHz)
XRgta nta gta vss rppd w=1u l=0.5u
XRgtb ntb gtb vss rppd w=1u l=0.5u

* bottom paths
* Cc 12.2 pF is about 15 times the code-3 bus load (about 0.8 pF), and the segments' sizes absorb the rest
XCba nba inn cap_cmim w=90u l=90u
XCbb nbb inp cap_cmim w=90u l=90u
* Rb 24.7 kohm gives the top path's 300 ns, so a step leaves one droop, not two
XRbba nba vbb vss rppd w=0.5u l=48u
XRbbb nbb vbb vss rppd w=0.5u l=48u
* Rg 25 ohm, small because a common-source gate has no negative resistance to damp
XRgba nba gba vss rppd w=8u l=0.5u
XRgbb nbb gbb vss rppd w=8u l=0.5u

* estimated wire loads, until drawn
* bottom-plate parasitic, 5% of Cc
Cpta inp vss 100f
Cptb inn vss 100f
Cpba inn vss 610f
Cpbb inp vss 610f
* routing to the core
Cwta gta vss 10f
Cwtb gtb vss 10f
Cwba gba vss 20f
Cwbb gbb vss 20f
* bias nets, about 200 um
Cwvt vbt vss 25f
Cwvb vbb vss 25f
.ends rsb_input
