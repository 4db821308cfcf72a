# Design failures: symptom, cause, fix, and the run that showed it

Each entry names the run that showed it. "Exploratory" runs were plain ngspice decks at tt,
outside the project (ideal bias sources standing in for rsb_ota and rsb_bias while those
were being drawn up); their numbers guided sizing and are not the project's figures, which
come from the benches under `signoff`.

## F1. Code-dependent coupling loss on the bottom buses (design review R3)
(First cut, 0.13 um devices; the present core is F2's. Its gains are in doc/design_review.rst, R3.)
- Symptom: with the first sizing (bottom Cc 4.5 pF; bottom units base 3, seg1 5, seg2 10 of
  18; top 6 x 4.2 um), the gains at 10 MHz fell short of 20log10(1 + c/3) by -0.35, -0.40,
  -0.52 and -0.68 dB for codes 0 to 3 (exploratory AC run with rsb_input and rsb_core, tt).
- Cause: the bus load grows with the code (driven segment gates, Cgd seen times 1+A, the on
  switches' channels and junctions): the bus alone lost 0.23 dB at code 0 and 0.89 dB at
  code 3 against 4.5 pF (same run, v(gba) over the EMF); the top path lost 0.1-0.2 dB to the
  followers' gate load, and the base segment was short of gmb1 + gds.
- Fix: bottom Cc 8.4 pF (Rb 35.5 kohm, the same 300 ns); bottom units base 4, seg1 6,
  seg2 12 (22 of 5 um, the segments sized against the bus load at their own code); top
  units 3.8 um. Exploratory run: -0.09, -0.04, -0.06, -0.12 dB. The ac bench then gave
  -0.10, -0.04, -0.06, -0.13 dB at tt and a worst of -0.43 dB (code 3, ff_hot) over the five
  corners (first whole run of `signoff run signoff/rsb.toml`, schematic).

## F2. Single-line drive: THD at 10 MHz, code 3 (second review of the plan, case 1)
- Symptom: with the whole EMF on inp and inn quiet, at 0.4 Vppd out, the first cut (0.13 um
  devices, 300 uA a half) gave -33.9 dBc at tt and -33.5 dBc at ss_cold (thd bench, first
  whole run of `signoff run signoff/rsb.toml`, schematic); the balanced drive gave -53.2 to
  -61.4 dBc.
- Cause: the single-line drive is a differential signal plus a common-mode one, and each half
  mixes them. Half A (top gate driven, bottom still) is a follower at constant current and
  stays linear (HD2 -54 dB of its own fundamental); half B (bottom bus driven by 100 mV peak,
  top gate still) is a common-source stage whose load is the still follower, and its HD2 was
  -30.5 dB of its own fundamental (exploratory transient of the thd run at tt, outp and outn
  apart). The two devices' laws did not cancel: a 0.13 um bottom in weak-moderate inversion
  (gm/Id about 18), whose current also follows its drain (the output), under a top in
  stronger inversion. Half B's bottom unit peaked at 3.9 times its current with 7 mV of
  saturation margin at tt.
- Attempt 1 (exploratory, ideal bias, tt): raise the output common mode for bottom headroom.
  vref 0.30, 0.35, 0.40 V gave -34.2, -35.0, -36.1 dBc: headroom was a small part of it.
- Attempt 2 (exploratory DC transfer of one half, tt, 48 sizings at 0.13 um): at the bottom
  share of G that code 3 needs (k*gm2/G about 1.26-1.33), -33 to -37 dBc, unless the top went
  into stronger inversion, which raised vbt past the supply's reach at ss_cold.
- Attempt 3 (the fix): the lengths. A DC-transfer search of one half built from the real
  unit devices (720 sizings: top and bottom length and width, 300 and 375 uA; it reproduced
  the first cut's vbb, vbt and HD3 within 5 mV and 0.5 dB) showed that a longer bottom loses
  most of its drain-voltage dependence and a longer top goes into stronger inversion at a
  lower Vgs (this kit's threshold falls with length). Chosen: top 6 x 3.76/0.25 um, bottom
  22 x 5.5/0.5 um, about 400 uA a half, bottom Cc 12.2 pF for the larger bus. Exploratory
  transients at tt: -42.6 dBc (375 uA), -44.6 dBc (420 uA). The thd bench then gave -44.0 dBc
  at tt but -39.9 dBc at ff_hot (second whole run), which F9 mends.
- State: met at every corner on the schematic: single-line -41.6 dBc (ss_cold, worst) to
  -44.6 dBc (ss_hot), balanced -55.1 to -60.3 dBc (last whole run). The margin at ss_cold is
  1.6 dB; the crossings are not run yet (signoff/pending: crossings).

## F3. Gain-code switch pole at ss_cold (design review R2)
- Symptom: in the first cut the bus-to-segment-gate transfer through the on switches at code
  3 had its -3 dB point at 1.35 GHz (seg2) and 1.27 GHz (seg1) at ss_cold: Ron*Cseg = 118
  and 126 ps, over the review's 50 ps target (`signoff sim review/review.toml seg_pole
  --corner ss_cold`); the switches measured 348-577 ohm (seg2) and 696-1155 ohm (seg1) over
  the bus's +-60 mV (review run switch_ron).
- Cause: the segment gate load with Cgd seen times 1+A was about 0.2 pF on seg2, twice what
  the switches were sized for, and at vbb = 0.535 V (ss_cold) the NMOS had little drive.
- Fix: the 0.5 um bottom (F2) needs only vbb = 0.43 V at ss_cold, where the NMOS conducts
  well; the bus-side switches are now 48 um N + 48 um P (seg2) and 24 + 24 um (seg1). Review
  runs at ss_cold: seg2 73-260 ohm, seg1 145-520 ohm over the swing; Ron*Cseg 46 and 47 ps.

## F4. A bench's file name written as ac_c$c.txt
- Symptom: the lind and lstep decks wrote a file named `lind_c` and nothing for codes 1-3.
- Cause: ngspice reads `$c.txt` as the variable `c.txt`.
- Fix: `lind_c{$c}.txt`; the measurement code's docstring says so.

## F5. The startup measure could not place the supply ramp
- Symptom: `rsb.post startup` refused the ramp run: the trace starts at 1e-11 s, after the
  event at 0 (first startup run at tt under signoff).
- Cause: with `uic` ngspice's first stored point is after t = 0.
- Fix: the ramp starts at 10 ns and the deck says so (t_ramp = 10 ns).

## F6. Bias: the mirror feeding the PMOS diode moved with vbp
- Symptom: the 5 uA that sets vbp varied by +-7% over the corners (block runs of rsb_bias).
- Cause: the l = 1 um NMOS mirror gains about 10% of current from Vds 0.4 to 0.8 V, and its
  drain follows vbp (0.51 V at ss_cold to 0.87 V at ff_hot).
- Fix: a cascode gated at the iref pin holds its drain within 0.1 V of vbn: 4.92-5.14 uA.
- Superseded: the cascode left the pin 0.2 V short of a real source's compliance (F24).

## F7. OTA output device out of saturation at the slow corners
- Symptom: with a 40 um output PMOS and the real core, Vsd was 2 and 9 mV below Vdsat at
  ss_cold and ss_hot (loop bench, block runs).
- Cause: vbt is 0.971 V at ss_cold with a 1.08 V supply; the kit's model keeps a Vdsat
  floor of about 4 kT/q under the device however weakly it is driven.
- Fix: 160 um (64 fingers) at about 11 uA: +10 and +3 mV of margin, gm/gds 36-40. The loop
  holds vrep within 0.4 mV of vref at every corner. The margin belonged to the core's top
  devices (their Vgs sets vbt): with the 0.25 um top and the vref of F9, vbt at ss_cold is
  0.906 V instead of 0.971 V (last whole run), about 65 mV more for this device.

## F8. meas lines print as figures
- Symptom: `pavg = ...` and `ioff = ...` from the power deck's `meas` appeared among the
  bench's figures.
- Cause: signoff reads every `name = number` line; `meas` prints its result that way.
- Fix: the power deck writes its traces and `rsb.post power` averages them; the loop deck
  finds its crossings by interpolation in the control script.

## F9. vref of the reference alone left the hot, fast bottoms without headroom
- Symptom: with the F2 core, single-line THD was -39.9 dBc at ff_hot (second whole run), the
  balanced drive -50.6 dBc there; every other corner met -40 dBc.
- Cause: vref was 5 uA through rppd, so it fell 10% with the bcs resistors to 0.283 V at
  ff_hot, where the bottom units run at 20.4 uA with Vdsat 0.18 V (hot, fast): half B's
  output low peak (0.175 V) reached below Vdsat. Design review R5 expected the worst case at
  the wcs corners; in this core it is ff_hot. Exploratory runs at each corner with vref scaled
  by 0.88 and 1.12: ff_hot -35.0 / -44.5 dBc, ss_hot -43.4 / -44.0, ss_cold -42.0 / -40.9
  (flat: its top headroom wants vref low), ff_cold -38.6 / -43.8. A tap of the supply alone
  (vdd/4) gave ff_hot -45.9 but ss_hot -39.7 dBc (vref 0.270 V there).
- Fix: vref is half the reference through rppd and half a tap of the supply (eight equal
  rppd units), 0.30 V at tt. The corners pair bcs with 1.32 V and wcs with 1.08 V, so the
  halves move against each other: vref 0.299 V at ss_cold, 0.310 V at ff_hot (ac bench's
  operating points). Last whole run: THD -41.6 (ss_cold) to -44.6 dBc (ss_hot), output
  common mode 0.304-0.314 V, vbt 0.906 V at ss_cold (0.971 V in the first cut). A supply
  corner against a resistor corner (a crossing) can still move vref by 10%; not run yet at
  the time (run since: F10).

## F10. The F9 vref fell at the crossings of a low supply with bcs resistors
(Superseded by F23, which takes the supply tap out of vref.)
- Symptom: single-line THD -39.9 dBc at ff, 105 C, 1.08 V, bcs passives and -40.2 dBc at ss,
  105 C, 1.08 V, bcs (design review T5); review runs on the F9 circuit reproduced them:
  `signoff sim signoff/rsb.toml thd --corner ff_hot --at vdd=1.08` gave -39.90 dBc, and
  `make crossings` with CORNERS="tt ss_bcs_lv_hot" gave -40.24 dBc at ss_bcs_lv_hot. The
  output common mode spanned 0.271-0.349 V over the crossings of that review.
- Cause: vref was vdd/8 plus 5 uA through rppd. At a low supply with bcs resistors both
  halves fall together, to about 0.28 V, and hot, fast bottoms (Vdsat 0.18 V) then reach the
  edge of saturation at the output's low peak. Exploratory runs with an ideal vref in place
  of the network (single-line drive, code 3, 1 us of spectrum after 1.1 us, schematic) gave
  the need at each condition: ff 105 C 1.08 V bcs -38.5 / -43.3 / -46.2 dBc at 0.27 / 0.30 /
  0.33 V; ss 105 C 1.08 V bcs -39.9 / -44.1 / -45.0; ss_cold -42.0 / -41.6 / -41.1 (flat,
  and its vbt rises 37 mV for each 30 mV); tt -42.2 / -44.0 / -44.1; ff 0 C 1.08 V bcs
  -40.3 / -41.7 / -42.7 dBc at 0.25 / 0.26 / 0.27 V. So the hot bottoms need 0.30 V or more,
  the fast cold ones 0.26 V or more, ss_cold wants 0.30 V or less for the OTA's output, and
  the common mode must stay within 0.25-0.35 V.
- Attempts: (1) a triode replica of the bottom device (gate on vbb, 0.7-0.95 of a unit's
  current) to track its Vdsat: its drain voltage moved by at most 15 mV from 0 to 105 C, too
  little (the bottom's Vdsat moves 45 mV); (2) vrc + dV with M1 w 1 um and a 0.14 V tap:
  the common mode reached 0.361 V at ss, 105 C, 1.32 V, wcs; (3) M1 w 3 um with a 0.19 V tap:
  the tap's +-10% spread grew to +-24 mV, 0.364 V at ff, 105 C, 1.32 V, wcs.
- Fix: vref = vrc + dV (ip/rsb_bias.sp; a first tap of 0.165 V gave 0.352 V at ff, 105 C,
  1.32 V, wcs, and was lowered to 0.158 V): dV is the Vgs difference of two NMOS at 5 uA whose
  densities differ 8 times (w 2 um and 16 um, l 1 um), 0.12 V at 0 C and 0.16 V at 105 C
  with no supply or resistor dependence; vrc, 0.158 V at tt, is half a 1/16 tap of the supply
  and half 5 uA through rppd (16 equal units). Operating points of the whole circuit
  (schematic): output common mode 0.278 V (ss_cold) to 0.324 V (ff_hot) at the five corners,
  0.261 V (ff, 0 C, 1.08 V, bcs) to 0.344 V (ff, 105 C, 1.32 V, wcs) over the crossings.
  thd bench (`signoff sim review/crossings.toml thd --corner C`, schematic core): ff 105 C
  1.08 V bcs -43.1 dBc, ss 105 C 1.08 V bcs -43.8, ss_cold -42.1, ff_hot -45.2, ff 0 C 1.08 V
  bcs -41.4 (the new worst, at the low end of the common mode). With the drawn core:
  -42.9 dBc at ff_hot and 1.08 V (`signoff sim signoff/rsb.toml thd --corner ff_hot --at
  vdd=1.08`), now a row of the project's configuration. The crossings' record is
  doc/crossings.md.

## F11. Stretch bandwidth: three attempts, the last kept, 500 MHz still missed at ss_hot
- Symptom: the stretch row asks for 500 MHz at code 3 on the extracted core at every
  corner; with the F10 vref the schematic gave 472.8 MHz at ss_hot (ac bench), and the drawn
  core (58 fF of wiring on each output, against the 30 fF estimated) takes about 6% off.
- Attempts, each screened with the ac bench at ss_hot (schematic, before the core was
  extracted into the configuration), the power bench at ff_hot (the highest power):
  1. Every core unit, the replica, the vbb diode and its feed 1.15 and 1.2 times wider (same
     densities), Cc scaled up and Rb down alike: 500.9 and 507.7 MHz, power 1.69 and
     1.76 mW against 1.49 mW. Not kept: the 2 mW row loses margin, and the drawing takes
     about 6% (below).
  2. The bottom paths' Rg from 100 to 50 ohm: 504.1 MHz, 499.6 MHz at ss, 105 C, 1.08 V, bcs.
     The bus is a common-source gate, which has no follower's negative resistance, so its Rg
     is only a pole with the code-3 bus.
  3. Rg 25 ohm: 519.3 MHz (ss_hot), 511.9 (ss, 105 C, 1.08 V, bcs), 560.5 (ff, 105 C,
     1.08 V, bcs), 564-639 MHz at the other corners; peaking with 10 nH at most 0.0123 dB,
     ringing at most 0.0083%, noise 2.99 nV/rtHz at tt, power unchanged. Kept.
  Also screened, not kept: widths 1.1 times with Rg 25 ohm, 553.0 MHz at ss_hot but 1.63 mW.
- Result with the drawn core (`signoff sim signoff/rsb.toml ac --corner C`): 491.7 MHz at
  ss_hot, 530.6 (ss_cold), 566.0 (tt), 608.0 (ff_cold), 537.0 (ff_hot). The stretch row is
  missed at ss_hot by 1.7% and stays printed as missed (signoff/pending).

## F12. The first drawing coupled the two outputs
- Symptom: the first extraction of layout/rsb_core.py (`signoff extract signoff/rsb_core.toml
  rsb_core`, C only) gave 23.7 fF between outp and outn and 71 fF on each output.
- Cause: the two outputs' Metal2 tracks ran side by side along every row.
- Fix: a quiet track between them (vrep in the top row, vss in the bottom rows) and narrower
  tracks: 3.6 fF between them, 58.2 and 58.5 fF on each (signoff run of
  signoff/rsb_core.toml, wiring figures).

## F13. The gate tracks' order loaded the halves' segments unequally
- Symptom: sa1 64 fF against sb1 57 fF in the extraction.
- Cause: each row's gate tracks lay in the same order, so half A's seg1 track was always the
  one farther from the diffusion and longer in its drops.
- Fix: the order is swapped between the outer rows: 57.8 / 57.8 fF (seg1) and 66.0 / 65.6 fF
  (seg2). Both figures are from the wiring capacitances of `signoff extract
  signoff/rsb_core.toml rsb_core` while the layout script was written (build/extracted,
  Magic's C-only extraction), before and after the change.

## F14. The decoder's core was too small for the stock power grid
- Symptom: the first run of flow/flow.sh (the kit's stock OpenROAD flow) with a 34.56 um core
  stopped at floorplan with PDN-0185 ("total strap width 40.0 um and offset 13.6 um", on
  TopMetal1).
- Cause: the platform's grid has fixed strap widths and offsets; a core narrower than them
  cannot hold one strap (design review T4 expected this of a 14 um core).
- Fix: a 60.0 x 60.48 um core in a 96.48 x 98.28 um die (flow/config.mk); the routed decoder
  has 14 cells, and the grid runs.

## F15. Icarus could not compile the kit's whole cell library
- Symptom: iverilog stopped on the kit's sg13g2_stdcell.v (the scan flip-flops' specify blocks
  use ifnone with edge-sensitive paths).
- Fix: tb/sp2v.py copies only the models of the cells that ip/rsb_ctrl.sp uses, and compiles
  the kit's sg13g2_udp.v beside them.

## F16. The first estimate of the decoder's output loads was low
- Symptom: the SDC's first loads took 80 fF on s2 and s2b from the design notes.
- Cause: the notes counted seg2's switch gates only roughly; flow/gate_load.sh (ngspice, tt,
  27 C, the charge each output moves over 1.2 V into the devices it drives) measured s2 123,
  s2b 109, s1 65, s1b 57, pd 15 and pdb 3 fF.
- Fix: the SDC takes 150 fF on s2 and s2b, 90 fF on s1 and s1b, 40 fF on pd and 30 fF on pdb
  (the measured charge plus wiring); the flow's repair then gave s2 and s2b buf_2 drivers.

## F17. The model missed the gain-code switches' pole at ss_cold
- Symptom: the model bench's first cut (`signoff sim signoff/rsb.toml model --corner
  ss_cold`) gave bw_err_pct = 6.3 at ss_cold (0.6 at tt).
- Cause: the bus transconductance was fitted as g + jwC over 1-100 MHz, which leaves out the
  pole of the switches' Ron against the segments' gates (about 49 ps at ss_cold, the review
  run seg_pole gave 46 ps on the schematic).
- Fix: code c's segments are taken as code c less code 0, behind an explicit Ron*Cseg pole
  fitted from the loss of the bus admittance over 100 MHz-1 GHz: bw_err_pct 0.90 at ss_cold,
  0.25-0.48 at the other corners (the same bench, each corner).

## F18. The model's DC sweeps did not converge at ss_hot
- Symptom: ngspice stopped the model's DC transfer at ss_hot with "Transient op failed,
  timestep too small".
- Cause: separate sweeps of each gate each solved a fresh operating point of the whole
  circuit, with its replica loop, from scratch.
- Fix: one nested DC sweep of both gates from one operating point (8 s a corner).

## F19. Distortion grows with frequency with the load's current, and the model does not hold it
- Symptom: the model's single-line THD at 10 MHz is 2.2-4.2 dB lower (better) than the
  transistors' at the five corners (model bench, each corner), and at 100 MHz, 0.4 Vppd the
  transistors give -27.1 dBc at tt and -27.4 dBc at ss_cold (HD2 -27.6 and -28.3 dBc) where
  the model gives -43.6 and -31.1 dBc (`make linearity`, doc/linearity.md).
- Cause: the load's current. A 0.1 V peak a side at 100 MHz into 1 pF takes about 60 uA peak
  through the half's stack, against about 410 uA of bias: the stack's current is modulated,
  and with the whole EMF on one line the halves' second harmonics do not cancel. The review
  run thd_hf (`signoff sim review/review.toml thd_hf --corner tt`, schematic core, 100 MHz,
  0.4 Vppd, 2026-12-25) gave -27.5 dBc single-line and -45.0 dBc balanced with 1 pF a side,
  and -39.5 and -54.5 dBc with 0.1 pF (`--at cl=0.1p`). The model's transfer is a DC sweep at
  no output current, so it leaves this out.
- Status: the locked THD row is at 10 MHz and is met (-41.7 dBc at the worst corner). Not
  fixed: a class-A stage at this current cannot drive 1 pF at 100 MHz with less modulation
  without more current; the datasheet states the distortion above 10 MHz from the transistor
  runs, and the model's columns above 10 MHz are marked as no prediction of the circuit. A
  model that holds it needs the half's transfer against its output current as well.

## F20. The model could not read rsb_input's paths with the bus Rb drawn a decade short
- Symptom: on a copy with tests/faults/input_bus_rb_decade_low.patch the model bench exited 1
  at tt: the bus path's Rb read 3599 ohm at 10 MHz and 3347 ohm at 30 MHz, not a T.
- Cause: the paths' Rb return to vbb (the bias block's diode-connected mirror node with its
  decoupling: 1.8 kohm at DC, 1567-606j ohm at 10 MHz) and vbt (the OTA's output, about
  4 kohm at 10-100 MHz), which the path runs left free. With 24.7 kohm it hid in Rb (read
  26.0 kohm for 24.5 kohm, the model's high-pass corner 2.9% low at tt); with 2.5 kohm it was
  a third of the path's shunt arm. A one-off deck holding both nodes at AC ground read
  2577 ohm from 1 to 100 MHz.
- Fix: the model reads the paths with both nodes held at AC ground and each node's own
  impedance from its own run, checked against the paths' T. The node stays out of the
  differential transfer (the two lines' currents cancel in it) and enters the common-mode one
  as 2*Z_own in series with Rb; putting it in the differential transfer gave 1797 kHz against
  the transistors' 2941 kHz on the patched copy. Model bench (`signoff sim signoff/rsb.toml
  model --corner C`): patched copy at tt, model_hp_khz 2888.4 against tr_hp_khz 2941.2;
  unpatched, model_hp within 0.28-0.42% of tr_hp at the five corners, bw_err_pct 0.03-1.04.

## F21. The replica ran denser than the halves
The output common mode sat 4.8 mV above vrep at ss_cold because the 1/6 replica's bottom used
3.36 um fingers where the halves use 2.75 um, so it carried 5.8% more current density at the same
Vgs. The replica is now a quarter of a half built from the halves' own fingers (3 top fingers of
1.88 um, 11 bottom fingers of 2.75 um), each finger its own instance, and layout/rsb_core.py places
them in the common-centroid rows. With the old bias on the schematic the nominal output common mode
moved from 0.260 to 0.255 V at ss, 0 C, 1.08 V, bcs and from 0.344 to 0.341 V at ff, 105 C, 1.32 V,
wcs (`signoff sim review/crossings.toml cmrr --schematic`), so the common mode had to be recentred
(F23).

## F22. The kit's deck does not measure the space between two wide lines
A test layout of two 0.31 um Metal1 lines 0.20 um apart, and two 0.4 um Metal2 lines 0.22 um
apart, passed the kit's KLayout deck (run_drc.py, metal1 and metaln tables, flat and deep), while a
wide line beside a narrow one was flagged. The deck checks the layer against its own wide part, so
the wide part's edges hide another wide line. layout/rules.py measures the space beside each wide
line against every other shape of its layer, so `make gds` stops on such a case.

## F23. The output common mode left its window under mismatch at the crossings
At ss, 0 C, 1.08 V, bcs the output common mode was 0.260 V nominal with a sigma of 9.8 mV, and 6 of
30 samples fell under 0.25 V (0.242 V lowest); at ff, 105 C, 1.32 V, wcs 9 of 30 rose over 0.35 V
(design review U1, reproduced by `signoff sim review/crossings.toml cmrr --corner ss_bcs_lv_cold
--samples 30`: 0.242-0.279 V). Single-line THD followed it down to -39.3 dBc. The common-mode
reference's I*R half came from one 1u/1u mirror device (6.3 mV on vref), the OTA's offset from its
1u/1u folding diodes and mirrors (5.7 mV), and the nominal spread over the crossings used 84 of the
window's 100 mV. Seven attempts were run on the schematic, each with the quarter-scale replica
(F21): a new vref with the follower's drain on vdd put the common mode at 0.185-0.246 V; a
diode-connected XM2 with a 3.6 kohm R1 gave 0.254-0.331 V but a 6.8 mV sigma from the old OTA;
longer folding devices cut the OTA's offset to 1.1 mV but left 44.5 deg of phase margin at ff_cold;
a 3 pF Miller capacitor restored 80-88 deg but lifted the folding nodes into the pair's headroom at
ff_hot; degenerating each folding device with its own 80 kohm rppd (a 0.1 V drop at gm*R of 1.2 to
2.0, which divides its threshold mismatch at the input by 2.2 to 3.0) gave a 0.6 mV offset sigma and
77-82 deg; a PMOS self-cascode on the reference was dropped for its 2,400 um2; and R1's length was
set from single-line THD at the bcs low-supply corners (30.3 um gave -40.5 dBc at ff, 105 C, 1.08 V,
bcs; 32.3 um gave -42.2 dBc). The kept circuit takes no tap of the supply, though its vref still
rose 3.4 mV from 1.08 to 1.32 V at tt (F26), and its devices contribute 1.4 mV of sigma together
against the replica's own 3.6 mV. With it the 30-sample output common mode stays within
0.2536-0.3466 V at every locked corner and at the crossings ss_bcs_lv_cold, ff_wcs_hv_hot,
ff_bcs_lv_hot and ss_wcs_hv_hot, and single-line THD within -42.4 to -40.85 dBc at ss_cold and
ss_bcs_lv_cold (`signoff sim ... --schematic --samples 30`). The nominal spread is still 77 mV
(0.262-0.338 V), because R1's term follows the rppd corner by 10% and the temperature rise that the
bcs corners need is about 33 mV; the records on the drawn core are doc/crossings.md and
doc/mismatch.md.

## F24. The iref pin left a real source no compliance at ss_cold
The pin sat at 0.878 V of 1.08 V at ss_cold, behind 7.2 kohm of rppd and a cascode that was in
triode there, so a 1:1 PMOS mirror at the design's own density delivered 47.5 uA and the output
common mode fell 6 mV (design review U2). The resistor and the cascode are gone. The reference is
ten self-cascode NMOS pairs (4/8 um under 32/4 um) whose upper device holds the lower one's drain at
0.2-0.28 V, and the mirrors below copy that drain voltage, so the pin is the diode itself at
0.40-0.48 V and XN1's error against its output voltage fell from 5.7% to 0.55%. The iref bench, which
feeds the pin from a kit PMOS mirror at the corner's supply, gives 49.97-50.27 uA and 0.404-0.479 V
over the 21 corners of `make crossings` (doc/crossings.md).

## F25. The thd bench simulated about twenty times what its spectrum needed
CI took 52 minutes on 8 cores (design review V2), and of the 13,900 s of single-thread
simulation in its spec group the thd bench took about 10,100 s: 36 runs of two 3.2 us transients at
0.1 ns, 30 of them for a row that reads the single-line drive alone. The tone started at phase 0.
ngspice's transient operating point takes each source's value at t = 0, so the coupling capacitors
start with their DC charge, while their steady state at that instant holds about 5% of the tone's
amplitude (the paths lead by about 3 degrees at 10 MHz, Rb*Cc = 300 ns). That droop decays with
300 ns, so the spectrum waited until 1.1 us. A cosine start would charge them to the tone's peak
instead. The tone now starts early by the top path's lead, read from each run's AC at 10 MHz (2.46
degrees at ss_cold, 2.97 at tt, 3.68 at ff_cold), the spectrum is taken over 10 periods after
0.3 us with steps of 1.5 ns (the measurement allows 1.79 ns for the 7th harmonic), and the rows with
samples run thd_se, the single-line drive alone. A run takes 11 s for thd and 7 s for thd_se at tt,
against 208 s. `make thd-check` puts the new decks within 0.09 dB of the old one at tt, ss_cold and
ff_cold (doc/linearity.md), and thd_se's 30 samples at ff_cold give -41.97 to -39.86 dBc, samples
14 and 26 above -40 dBc, as the old deck gave in design review V1. The model bench's fault, which
reran the whole model bench at five corners for a high-pass figure, now runs model_hp, the port
runs of the differential paths alone (34 s a corner at tt against 308 s). The model bench's own
transient THD runs as thd does; at 100 MHz, the linearity record's check, the old and the new
settings gave -26.88 and -26.86 dBc at tt and -27.51 and -27.47 dBc at ss_cold (both decks in the
run folders of `make linearity`, 2026-12-26).

## F26. The common-mode reference followed the sheet resistance
With the F23 reference the nominal output common mode spanned 0.262-0.338 V over the 21 corners of
`make crossings`, lowest at the bcs corners (0.264 V at ff_cold), and single-line THD failed under
mismatch at ff_cold (design review V1). Its I*R1 term, 0.21 V of the mirrored 50 uA through one
rppd, moved 10% with the resistor corner. The output common mode also rose 3.4 mV from 1.08 to
1.32 V at tt (`signoff sim review/crossings.toml cmrr --corner tt --at vdd=1.08`, then 1.32). The
reference is now vref = R3/(R1+R3) * (Vbe + 2*R1/R2 * dVsg). A weak-inversion PMOS pair at densities
8:1 sets a loop current of dVsg/R2, a self-cascode NMOS mirror returns both halves of it through
vref, and R1 with R3 adds a share of the Vbe of a pnpMPA, which spreads 0.2 mV over the hbt corners.
Four attempts led there, each screened with an exploratory deck of the reference alone, run by
`signoff sim` at the corners of review/crossings.toml:

1. An NMOS pair. The kit's long NMOS needs only 0.05-0.25 V of Vgs at these densities, so the
   diode-connected device left saturation at ff_hot, and at 0 C the Vgs difference was 11% larger
   at ff than at ss, against 3.4% for a PMOS pair. The PMOS pair was kept.
2. A PMOS pair at W/L 10 and 5 uA. It ran in moderate inversion, where dVsg follows the current, so
   dVsg was 0.110 V at ss_cold and 0.121 V at the same corner with bcs resistors. At W/L 100 and
   2.6 uA the two differ by 0.5%.
3. A plain NMOS mirror of 8/16 um. vref rose 6.2 mV from 1.08 to 1.32 V at tt, because the output
   device's drain follows the supply. The self-cascode mirror holds both lower drains at one level,
   which leaves 0.8 mV in the block deck and 1.1 mV on the whole circuit.
4. A 1/8 um start-up injector and a clamp on the pair's gates. The startup bench settled in 4.95 us
   at ss_cold (3.96 us before), and while disabled the large PMOS devices leaked 0.4 uA at ff_hot
   (power bench, 1.54 against 1.15 uA). A 4/2 um injector and a header (XPH) in place of the clamp
   give 4.01 us and 1.16 uA. Without the injector the loop stays off, and in a copy of the startup
   bench with XS3 removed vref is 0.2 mV at ss_cold 28 us after enable.

Over the 21 corners (`make crossings`, drawn core) the output common mode is now 0.293-0.297 V at
0 C, 0.320-0.325 V at 105 C and 0.303 V at tt. At tt it rises from 0.295 V at 0 C to 0.323 V at
105 C, 0.26 mV/K. Single-line THD is -41.27 dBc at worst (ss, 0 C, 1.32 V, wcs), where it was
-41.02 dBc at ff_cold, the phase margin is at least 76.6 deg and start-up takes at most 4.01 us.
With 30 samples at ff_cold single-line THD is -43.19 to -41.95 dBc (`signoff sim
review/crossings.toml thd --corner ff_cold --samples 30`), where V1 found two of 30 above -40 dBc.
At ss, 0 C, 1.32 V, wcs, now the worst nominal corner, 30 samples give -41.82 to -40.49 dBc, and the
nominal figure stays within -41.30 to -41.22 dBc for an output common mode about 7 mV lower or
higher (R3 3% shorter or longer), so the margin left there belongs to the bottom devices' current
swing, the other cause that V1 names. Over 100 samples at tt (`signoff sim ... --samples 100`, vref
probed in the cmrr bench's operating point) vref's own sigma is 0.95 mV and 1.11 mV with the OTA's
offset, against 1.39 and 1.55 mV before. The reference draws 11.4 uA at tt, where XP2 took 70 uA. R3
sets the level (1% more length raises the output common mode 2.4 mV at 0 C and 2.5 mV at 105 C) and
R2 the slope (1% less length raises it 1.6 mV at 0 C and 2.1 mV at 105 C).

## F27. Single-line THD at the cold corners kept about 1 dB of margin
Signoff's 30 fixed-seed samples at ff_cold gave single-line THD of -41.97 to -39.87 dBc, 2 of them
above -40 dBc, and every cold corner sat within 1.0 to 1.5 dB of the limit at its nominal (design
review V1). With outp and outn taken apart in the single-line transient, the common-source half (bus
driven, top gate still) set it, with its own HD2 at -38.9 dB at ss_cold and its HD2 and HD3 at -41.2
and -42.4 dB at ff_cold, against -56 dB in the follower half. At 0 C its bottom units run at a gm/Id
of 16 under tops at 10 and swing their current by more than the bias, where the two laws cancel
worst, and a DC-transfer search of one half (current, top and bottom width and length, code-3 gain
held) showed that the figure follows the current density alone: 1.2 times the current, or 5/6 of
both widths at the same current, each gained 2.9 dB at ss_cold in that search. XP1 was widened 1.2
times (about 22 uA a bottom unit), which needs no redraw and raises the code-3 bandwidth at ss_hot
from 488 to 523 MHz, where narrower devices would have lowered it. With an ideal source in place of
vref (single-line deck of 1.3 us, `signoff sim ... --at vcmset=V`), the ten cold corners moved from
-41.2 to -42.9 dBc to -43.4 to -45.1 dBc at an output common mode of 0.285 to 0.31 V, and the worst
of 30 samples at either end is -42.86 dBc. The denser bottoms need more headroom when hot, so the
hot corners want 0.31 V or more (ff_hot -40.9 dBc at 0.30 V, -43.8 dBc at 0.32 V), and with the F23
reference, which gives 0.297 V at ff_hot, the thd bench fell there from -41.8 to -40.5 dBc. With the F26
reference as well, the crossings give -43.61 dBc at worst (ss, 0 C, 1.32 V, wcs; `make crossings`,
2026-12-26) and no sample of the mismatch record is above -42.91 dBc (doc/mismatch.md).

## F28. A larger replica was tried for the output common mode's sigma, and the quarter kept
Over 180 samples at ss, 0 C, 1.08 V, bcs the output common mode had a sigma of 3.55 mV, 3.0 mV of it
from the quarter-scale replica's three top fingers (design review V1), and the 1.2 times current of
F27 left it at 3.55 mV. A replica of half a half (6 top and 22 bottom fingers of the halves' own
size, the bottom fingers drawn 5, 12 and 5 over the three rows) brought it to 2.79 mV (`signoff sim
review/crossings.toml cmrr --corner ss_bcs_lv_cold --samples 180`) for about 0.13 mW and 376 um2.
It was not kept, because the specification's statement of work asks for a quarter-scale replica half
and the quarter already holds the rows with the F26 reference and the F27 current: 30 samples of the
thd_se and cmrr benches at each of the twelve cold crossings, the hot low-supply bcs ones, ss_hot,
ff_hot and tt (`signoff sim review/crossings.toml thd_se cmrr --corner C --samples 30`, extracted
core, 2026-12-26) gave single-line THD of -42.91 dBc at worst (ss, 0 C, 1.32 V, wcs) and an output
common mode of 0.2837 to 0.3318 V with a sigma of 4.2 to 4.5 mV.
