* rsb_input: AC coupling, bias and gate damping of the four gate paths (block a)
.subckt rsb_input inp inn vbt vbb gta gtb gba gbb vss
* inp drives gta and gbb, inn drives gtb and gba
* cap_cmim's bottom plate (MINUS) faces the sense line, whose 50 ohm source swamps its substrate
* parasitic, and the top plate (PLUS) the quiet gate side.

* top paths: Cc 2.0 pF, Rb 150 kohm
* Cc = 2 pF: the follower's gate load is about 20 fF (Cgs bootstrapped, Cgd to vdd), so the
* capacitive divider loses 1%, alike in both halves; 36.5 um square at 1.5 fF/um2.
XCta nta inp cap_cmim w=36.5u l=36.5u
XCtb ntb inn cap_cmim w=36.5u l=36.5u
* Rb = 150 kohm (w 0.5 um, l 295 um, 260 ohm/sq plus heads): 300 ns with 2 pF; its noise
* reaches the gate filtered by Rb*Cc, 2.6 nV/rtHz at 10 MHz.
XRbta nta vbt vss rppd w=0.5u l=295u
XRbtb ntb vbt vss rppd w=0.5u l=295u
* Rg = 200 ohm (w 1 um, l 0.5 um, mostly its two heads): series damping of the follower's gate.
* Behind 10 nH the follower shows a negative gate resistance (Colpitts) of up to about -90 ohm
* near 6.5 GHz; 200 ohm keeps the pin node's resistance positive. Rg*Cgate (about 20 fF) is a
* pole above 30 GHz, outside the band.
XRgta nta gta vss rppd w=1u l=0.5u
XRgtb ntb gtb vss rppd w=1u l=0.5u

* bottom paths: Cc 12.2 pF, Rb 24.7 kohm
* Cc = 12.2 pF: the code-3 bus load is about 0.8 pF (the 0.5 um bottom segments' gates, Cgd
* seen times 1+A, the on switches' channels and junctions); with 0.13 um bottoms and 4.5 pF
* the code-3 gain fell 0.9 dB at the bus alone (doc/failures.md F1), so Cc is about 15
* times the code-3 load and the segments absorb the rest (design review R3); 90 um square.
XCba nba inn cap_cmim w=90u l=90u
XCbb nbb inp cap_cmim w=90u l=90u
* Rb = 24.7 kohm (w 0.5 um, l 48 um): 300 ns with 12.2 pF, the same droop time constant as
* the top path so that a step leaves one droop, not two (ringing row).
XRbba nba vbb vss rppd w=0.5u l=48u
XRbbb nbb vbb vss rppd w=0.5u l=48u
* Rg = 25 ohm (w 8 um, l 0.5 um): the bus is a common-source gate, with no follower's
* negative resistance to damp, so Rg only has to be small: with the 50 ohm source it sets the
* pole of the code-3 bus (about 0.8 pF), which is a part of the code-3 bandwidth. 100 ohm gave
* 473 MHz at ss_hot, 50 ohm 504 MHz, 25 ohm 519 MHz (ac bench, schematic core; the stretch
* attempts of doc/failures.md F11). From 50 to 25 ohm, peaking with 10 nH (ff_cold) and
* ringing (ss_cold) moved by less than 0.0001 dB and 0.00001%; at 25 ohm the five corners
* gave at most 0.0123 dB and 0.0083% (lind, lstep, schematic core).
XRgba nba gba vss rppd w=8u l=0.5u
XRgbb nbb gbb vss rppd w=8u l=0.5u

* estimated wire loads (removed when drawn)
* MIM bottom-plate parasitic to substrate, about 5% of Cc, on the sense-line side.
Cpta inp vss 100f
Cptb inn vss 100f
Cpba inn vss 610f
Cpbb inp vss 610f
* routing from the capacitors to the core, about 100 um of Metal2 per net
Cwta gta vss 10f
Cwtb gtb vss 10f
Cwba gba vss 20f
Cwbb gbb vss 20f
* the bias nets across the four paths, about 200 um each
Cwvt vbt vss 25f
Cwvb vbb vss 25f
.ends rsb_input
