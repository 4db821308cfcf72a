# Design failures

Each entry gives the symptom, its cause, the fix and the run that showed it. Runs called
exploratory were plain ngspice decks at tt with ideal sources in place of rsb_ota and rsb_bias;
they guided sizing and are not the project's figures, which come from the benches under
`signoff`.

## F1. Code-dependent coupling loss on the bottom buses
With the first sizing (bottom Cc 4.5 pF, bottom units 3, 5 and 10 of 18) the gains at 10 MHz fell
short of 20log10(1 + c/3) by 0.35 to 0.68 dB from code 0 to code 3 (exploratory AC run, tt). The bus
load grows with the code, because the driven segment gates, their Cgd seen times 1 + A and the on
switches all hang on it. The bottom Cc went to 8.4 pF with Rb scaled for the same 300 ns, and the
bottom units to 4, 6 and 12. The ac bench then gave 0.04 to 0.13 dB of loss at tt and 0.43 dB at
worst over the five corners (first whole `signoff run signoff/rsb.toml`, schematic). The present
core is F2's, and design review R3 has its gains.

## F2. Single-line THD at 10 MHz, code 3
With the whole EMF on inp the first cut (0.13 um devices, 300 uA a half) gave -33.9 dBc at tt and
-33.5 dBc at ss_cold, while the balanced drive gave -53 to -61 dBc (thd bench, first whole run,
schematic). The single-line drive leaves half B as a common-source stage loaded by a still
follower, and its short bottom device, whose current also follows its drain, made -30.5 dB of HD2
(exploratory transient with outp and outn apart). A higher vref gained only 2 dB, and 48 widths at
0.13 um gave -33 to -37 dBc. A DC-transfer search of one half over 720 sizings found that longer
devices fix it, so the top became 6 x 3.76/0.25 um and the bottom 22 x 5.5/0.5 um at about 400 uA a
half, with a bottom Cc of 12.2 pF. The thd bench then gave -44.0 dBc at tt and -39.9 dBc at ff_hot,
which F9 mends.

## F3. Gain-code switch pole at ss_cold
In the first cut the on switches' pole against the segment gates was 118 ps (seg2) and 126 ps
(seg1) at ss_cold, where the target was 50 ps (`signoff sim review/review.toml seg_pole --corner
ss_cold`). The segment gates' load, with Cgd seen times 1 + A, was twice what the switches had been
sized for, and at vbb = 0.535 V the NMOS had little drive. The 0.5 um bottom of F2 needs only
vbb = 0.43 V there, and the bus-side switches became 48 + 48 um (seg2) and 24 + 24 um (seg1). The
same review run then gave 46 and 47 ps.

## F4. A bench file written as ac_c$c.txt
The lind and lstep decks wrote one file named `lind_c` and nothing for codes 1 to 3. ngspice reads
`$c.txt` as a variable named `c.txt`. The decks write `lind_c{$c}.txt`.

## F5. The start-up measure could not place the supply ramp
`rsb.post startup` refused the first run at tt, because with `uic` ngspice stores its first point
after t = 0 and so after the ramp's start. The ramp now starts at 10 ns.

## F6. The mirror feeding the PMOS diode moved with vbp
The 5 uA that sets vbp varied by 7% over the corners (block runs of rsb_bias), because the 1 um NMOS
mirror's drain follows vbp from 0.51 to 0.87 V. A cascode gated at the iref pin held its drain within
0.1 V of vbn, for 4.92 to 5.14 uA. F24 later removed that cascode, which cost the pin its compliance.

## F7. The OTA's output device left saturation at the slow corners
A 40 um output PMOS sat 2 and 9 mV below Vdsat at ss_cold and ss_hot (loop bench), because vbt is
0.97 V there on a 1.08 V supply and the kit's model keeps a Vdsat floor of about 4 kT/q. It is now
160 um in 64 fingers at about 11 uA, for 10 and 3 mV of margin and a gm/gds of 36 to 40. The
0.25 um top of F2 later lowered vbt at ss_cold to 0.906 V, which added about 65 mV of margin.

## F8. meas results printed as figures
`pavg = ...` and `ioff = ...` from the power deck's `meas` lines appeared among the bench's figures,
because signoff reads every `name = number` line. The power deck writes its traces and
`rsb.post power` averages them, and the loop deck interpolates its crossings in its control script.

## F9. A vref of the reference alone left the hot, fast bottoms without headroom
Single-line THD was -39.9 dBc at ff_hot on the F2 core (second whole run). vref was 5 uA through
rppd, so it fell 10% with the bcs resistors to 0.283 V, and half B's low output peak reached below
the bottom devices' 0.18 V Vdsat. Exploratory runs with vref scaled by 0.88 and 1.12 gave -35.0 and
-44.5 dBc at ff_hot. vref became half the reference through rppd and half a tap of the supply, which
move against each other at the locked corners, and the whole run gave -41.6 to -44.6 dBc. F10 found
where this failed.

## F10. The F9 vref fell at a low supply with bcs resistors
Single-line THD was -39.9 dBc at ff, 105 C, 1.08 V, bcs and -40.2 dBc at ss, 105 C, 1.08 V, bcs
(`signoff sim signoff/rsb.toml thd --corner ff_hot --at vdd=1.08`, and `make crossings`), because
both halves of vref fall together there. Exploratory runs with an ideal vref showed that the hot
bottoms need 0.30 V or more, the fast cold ones 0.26 V or more, and ss_cold 0.30 V or less for the
OTA's output. Three attempts at tracking the bottom's Vdsat moved too little or spread too far, and
vref became a 0.158 V tap plus the Vgs difference of two NMOS at 8:1 density. The thd bench gave
-41.4 to -45.2 dBc over the crossings on the schematic and -42.9 dBc at ff_hot, 1.08 V on the drawn
core, which is now a project row. F23 later took the supply tap out.

## F11. The stretch bandwidth at ss_hot
The drawn core takes about 6% off the code-3 bandwidth, and the schematic gave 472.8 MHz at ss_hot
against the 500 MHz stretch (ac bench). Devices 1.15 and 1.2 times wider reached 500.9 and
507.7 MHz but cost 0.2 to 0.27 mW, and a bottom Rg of 50 ohm gave 504.1 MHz. A bottom Rg of 25 ohm
gave 519.3 MHz on the schematic with the peaking, ringing, noise and power rows unchanged, because
the bus is a common-source gate with no follower's negative resistance, and it was kept. The drawn
core still gave 491.7 MHz at ss_hot, and the row was met only when F27 raised the current
(524.0 MHz, CI run of 3b87ef8).

## F12. The first drawing coupled the two outputs
The first extraction of layout/rsb_core.py gave 23.7 fF between outp and outn and 71 fF on each
output, because the outputs' Metal2 tracks ran side by side along every row. A quiet track now runs
between them (vrep in the top row, vss in the bottom rows) and the tracks are narrower, which gives
3.6 fF between them and 58 fF on each (`signoff run signoff/rsb_core.toml`).

## F13. The gate tracks loaded the halves' segments unequally
The extraction gave 64 fF on sa1 against 57 fF on sb1, because every row laid its gate tracks in one
order, so half A's seg1 track was always the farther one. The order is swapped between the outer
rows, for 57.8 and 57.8 fF on seg1 and 66.0 and 65.6 fF on seg2 (`signoff extract
signoff/rsb_core.toml rsb_core`, before and after).

## F14. The decoder's core was too small for the stock power grid
The kit's stock OpenROAD flow stopped at floorplan with PDN-0185 on a 34.56 um core, because the
platform's straps have fixed widths and offsets that a narrower core cannot hold. flow/config.mk
sets a 60.0 x 60.48 um core in a 96.48 x 98.28 um die, and the grid runs.

## F15. Icarus could not compile the kit's whole cell library
iverilog stopped on the scan flip-flops' specify blocks in sg13g2_stdcell.v, which use ifnone with
edge-sensitive paths. tb/sp2v.py copies only the models of the cells that ip/rsb_ctrl.sp uses and
compiles sg13g2_udp.v beside them.

## F16. The decoder's first output loads were low
The SDC first took 80 fF on s2 and s2b. flow/gate_load.sh, which measures the charge each output
moves into its switch gates over 1.2 V (ngspice, tt), gave 123 fF on s2, 109 fF on s2b and 57 to
65 fF on s1 and s1b. The SDC now takes 150 fF on s2 and s2b, 90 fF on s1 and s1b, 40 fF on pd and
30 fF on pdb, and the flow's repair gave buf_2 drivers on s2 and s2b.

## F17. The model missed the gain-code switches' pole at ss_cold
The model bench's first cut gave bw_err_pct = 6.3 at ss_cold (`signoff sim signoff/rsb.toml model
--corner ss_cold`). Its g + jwC fit of the bus over 1 to 100 MHz left out the switches' Ron against
the segment gates, about 49 ps there. The segments are now code c less code 0 behind an explicit
pole, fitted from the bus admittance's loss over 100 MHz to 1 GHz, and the same bench gave 0.90% at
ss_cold and 0.25 to 0.48% elsewhere.

## F18. The model's DC sweeps did not converge at ss_hot
ngspice stopped the model's DC transfer at ss_hot with "timestep too small", because each gate's
sweep solved a fresh operating point of the whole circuit with its replica loop. One nested sweep of
both gates from one operating point converges in 8 s a corner.

## F19. Distortion grows with frequency with the load's current
At 100 MHz, 0.4 Vppd, single-line, the transistors give -28.2 dBc at tt against -44.9 dBc at 10 MHz
(`make linearity`). A 0.1 V peak a side at 100 MHz into 1 pF draws about 60 uA through a half's
490 uA stack, and with the whole EMF on one line the halves' second harmonics do not cancel. The
review run thd_hf (`signoff sim review/review.toml thd_hf --corner tt`, schematic core) gave
-27.5 dBc with 1 pF a side and -39.5 dBc with 0.1 pF. The locked THD row is at 10 MHz and is met,
and a class-A stage at this current cannot drive 1 pF at 100 MHz with less modulation. F30 covers
the model.

## F20. The model could not read rsb_input's paths with the bus Rb a decade short
On a copy with tests/faults/input_bus_rb_decade_low.patch the model bench exited 1 at tt, because
the bus path's Rb read 3599 ohm at 10 MHz and 3347 ohm at 30 MHz, which no T network holds. The paths
return to vbb and vbt, which the path runs had left free, and with 2.5 kohm of Rb the node was a
third of the shunt arm. The model now reads the paths with both nodes at AC ground and each node's
own impedance from a run of its own, which enters only the common-mode transfer. The model bench
then gave 2888 kHz against the transistors' 2941 kHz on the patched copy, and 0.28 to 0.42% of
error unpatched.

## F21. The replica ran denser than the halves
The output common mode sat 4.8 mV above vrep at ss_cold because the replica's bottom used 3.36 um
fingers where the halves use 2.75 um. The replica is now a quarter of a half made of the halves' own
fingers (3 top and 11 bottom), each its own instance in the common-centroid rows. The nominal output
common mode moved by 3 to 5 mV at the extreme crossings (`signoff sim review/crossings.toml cmrr
--schematic`), so it was recentred in F23.

## F22. The kit's deck does not measure the space between two wide lines
A test layout of two 0.31 um Metal1 lines 0.20 um apart, and of two 0.4 um Metal2 lines 0.22 um
apart, passed the kit's KLayout deck, while a wide line beside a narrow one was flagged. The deck
checks the layer against its own wide part, whose edges hide another wide line. layout/rules.py
measures the space beside each wide line against every other shape of its layer, so `make gds`
stops on such a case.

## F23. The output common mode left its window under mismatch at the crossings
At ss, 0 C, 1.08 V, bcs 6 of 30 samples fell under 0.25 V (`signoff sim review/crossings.toml cmrr
--corner ss_bcs_lv_cold --samples 30`), and single-line THD followed them down to -39.3 dBc. The
reference's I*R half came from one 1u/1u mirror device (6.3 mV of sigma), the OTA's offset from its
1u/1u folding devices (5.7 mV), and the nominal spread took 84 mV of the 100 mV window. Of seven
attempts on the schematic, degenerating each OTA folding device with its own 80 kohm rppd cut the
OTA's offset sigma to 0.6 mV with 77 to 82 deg of phase margin, and a reference without the supply
tap was kept. The 30-sample output common mode then stayed within 0.2536 to 0.3466 V at the locked
corners and the extreme crossings, but the nominal spread was still 77 mV, which F26 mends.

## F24. The iref pin left a real source no compliance at ss_cold
The pin sat at 0.878 V of 1.08 V at ss_cold behind 7.2 kohm and the F6 cascode in triode, so a 1:1
PMOS mirror delivered 47.5 uA and the output common mode fell 6 mV. The reference is now ten
self-cascode NMOS pairs, and the mirrors below copy the lower device's drain voltage, so the pin is
the diode itself at 0.40 to 0.48 V. The iref bench, which feeds the pin from a kit PMOS mirror at
the corner's supply, gives 49.97 to 50.27 uA over the 21 corners of `make crossings`.

## F25. The thd bench simulated far more than its spectrum needed
CI took 52 minutes on 8 cores, 10,100 s of it in the thd bench's 3.2 us transients at 0.1 ns. The
tone started at phase 0, so the coupling capacitors began with their DC charge and a 5% droop that
decays with Rb*Cc = 300 ns held the spectrum off until 1.1 us. The tone now starts early by the top
path's lead, read from each run's AC at 10 MHz, and the spectrum takes 10 periods after 0.3 us at
1.5 ns, while the sample rows run thd_se, the single-line drive alone. A run takes 11 s at tt
against 208 s, and `make thd-check` puts the new decks within 0.09 dB of the old one at tt, ss_cold
and ff_cold (doc/linearity.md).

## F26. The common-mode reference followed the sheet resistance
With the F23 reference the nominal output common mode spanned 0.262 to 0.338 V over `make
crossings`, and single-line THD failed under mismatch at ff_cold, because the reference's 0.21 V
I*R1 term moved 10% with the rppd corner. vref is now R3/(R1 + R3)*(Vbe + 2*R1/R2*dVsg), from a
pnpMPA's Vbe and the dVsg of two weak-inversion PMOS at 8:1 density, each scaled by a ratio of rppd.
Four attempts led there: an NMOS pair left saturation at ff_hot, a PMOS pair in moderate inversion
followed its current, a plain NMOS mirror moved vref 6.2 mV over the supply range, and a small
start-up injector slowed start-up to 4.95 us. The output common mode is now 0.293 to 0.297 V at 0 C
and 0.320 to 0.325 V at 105 C over 21 corners (`make crossings`, drawn core), vref's sigma is
1.11 mV with the OTA's offset (100 samples at tt), and the reference draws 11 uA.

## F27. Single-line THD at the cold corners kept about 1 dB of margin
At ff_cold 2 of 30 samples of single-line THD were above -40 dBc (thd_se bench, `--samples 30`),
and every cold corner sat within 1.0 to 1.5 dB of the limit. The common-source half set it, with its
own HD2 at -38.9 dB at ss_cold, because at 0 C its bottom units run at a gm/Id of 16 and swing their
current by more than the bias. A DC-transfer search of one half showed that the figure follows the
current density alone, so XP1 was widened 1.2 times, to about 490 uA a half, with no redraw. The
crossings then gave -43.61 dBc at worst (`make crossings`) and no sample of the mismatch record is
above -42.91 dBc (`make mismatch`, doc/mismatch.md), and the ss_hot bandwidth rose from 488 to
524 MHz.

## F28. A larger replica was tried and the quarter kept
Over 180 samples at ss, 0 C, 1.08 V, bcs the output common mode had a sigma of 3.55 mV, 3.0 mV of it
from the quarter-scale replica's three top fingers. A replica of half a half brought it to 2.79 mV
(`signoff sim review/crossings.toml cmrr --corner ss_bcs_lv_cold --samples 180`) for 0.13 mW and
376 um2. It was not kept, because the specification asks for a quarter-scale replica half and the
quarter already holds every row with the F26 reference and the F27 current (30 samples of thd_se
and cmrr at every cold crossing: -42.91 dBc at worst, 0.2837 to 0.3318 V).

## F29. Two copies of the bias kept the circuit of before F26 and F27
flow/gate_load.sh still loaded pd with a 2 um PMOS that the F26 reference no longer has, so the
SDC took 40 fF for pd where its gates (XPH's 20/1 um header above all) hold 198 fF (`sh
flow/gate_load.sh`, tt). The deck now lists the devices of rsb_bias and rsb_ota as drawn, the SDC
takes 230 fF on pd, and the flow gives pd a buf_4 driver. benches/core_bw.sp fed the core's vbb
diode 37 uA, the current before F27, so the core ran at 5/6 of its current in signoff/rsb_core.toml.
It now feeds 44 uA, as XP1 does, and the core alone gives 551.4 MHz at ss_hot where it gave
505.0 MHz (`signoff sim signoff/rsb_core.toml core --corner ss_hot`).

## F30. The model's distortion left out the output current
The model drove the half's DC transfer at zero output current and gave -66.2 dBc of single-line
HD2 at 10 MHz, tt, where the transistors gave -47.7 dBc, and -44.6 against -28.2 dBc of THD at
100 MHz. Transistor runs at tt showed the load alone to blame (HD2 -60.4 dBc with 0.1 pF a side,
no change with vbt and vbb held), because the bus-driven half's output resistance rises from
190 ohm to about 1 kohm in the trough of its current. The transfer is now also swept with
-40 to +40 uA into outp and each half's output solved by Newton steps over a period, which a
fixed-point solve (attempt 1) could not do above 10 MHz. That left ss_cold 3.7 to 3.8 dB
optimistic at 30 and 100 MHz (attempt 2), because cubic fits of the gates' capacitance over
+-0.2 V missed the switched segments' delay, and fits over the offsets the drive reaches
(attempt 3) bring every point within 0.2 dB (`make linearity`, doc/linearity.md).

## F31. The first selectors cost 9% of code-3 bandwidth and 0.4 dB of gain
The first rsb_mux (top selectors of a 4 um NMOS and a 16 um PMOS, bus selectors of 150 um devices)
behind the unchanged rsb_input gave 549.5 MHz at code 3 where the single-rail circuit gives 605.5
MHz (-9.2%), and code 3 fell from 5.91 to 5.53 dB (`signoff sim signoff/rsb.toml ac --corner tt`).
Shorting each selector in turn put 10.6% of the bandwidth on the bus selectors and 0.21 dB of code 0
on the top ones. The bus Rg (25 ohm) and the selector's Ron were in series with a bus of about 1 pF,
and the top selectors' capacitance joined a gate of about 30 fF behind 2 pF. The bus Rg was removed,
since the selector's Ron takes its place, and the top selectors were made small.

## F32. A 6 um top PMOS added 0.8 nV/rtHz of noise
With the bus Rg removed, a 6 um top PMOS on the 200 ohm Rg, bus selectors of a 150 um NMOS and a 40
um PMOS, and Cc raised to 3 pF and 15 pF, the noise bench at tt gave 3.75 nV/rtHz against 2.96 for
the single-rail circuit (budget +0.5), and code 3 gave 5.41 dB at ss, 105 C, 1.08 V, bcs (`signoff
sim review/crossings.toml ac --corner ss_bcs_lv_hot`), 0.21 dB from its floor. The narrow PMOS's Ron
adds to Rg in series with the top gate, whose capacitance at 10 MHz divides away almost none of its
noise. The top PMOS was widened, and the bus Cc raised further.

## F33. A 24 um top PMOS without Rg cost 6.5% of bandwidth
Dropping the top Rg and widening the top PMOS to 24 um cut the noise to 2.77 nV/rtHz, but code-3
bandwidth fell to 490.2 MHz at ss_hot against 524.0 MHz (-6.5%) and to 570.6 MHz at tt (-5.8%). Over
the runs of this series the bandwidth rose with the top path's series resistance and fell with the
capacitance on the top gate, so a wide, low-Ron top selector is the wrong trade. The 200 ohm Rg was
restored and the top PMOS kept narrow.

## F34. The bus selector is slowest at ss_cold
Top PMOS 10 um on the 200 ohm Rg, bus selectors of a 150 um NMOS and a 12 um PMOS, Cc 3 pF and 18.8
pF met every budget but one: code-3 bandwidth at ss_cold was 524.4 MHz against 563.8 MHz (-7.0%,
`signoff sim signoff/rsb.toml ac --corner ss_cold`). At 1.08 V and 0 C the bus NMOS has little
overdrive (gate at 1.08 V, channel at vbb, up to 0.43 V) and the PMOS is off, and a 200 um NMOS gave
no more because its capacitance undoes its lower Ron. The larger bus Cc also slows the input pins
through its 5% bottom-plate estimate. A top Cc of 4.5 pF in place of 2 pF shunts the top Rb's noise
current at 10 MHz (0.26 nV/rtHz less at tt), which paid for a 7.5 um top PMOS whose higher Ron at
ss_cold buys back bandwidth. With a 180 um bus NMOS and a 17.5 pF bus Cc the figure is 536.2 MHz
(-4.9%).

## F35. Unequal Rb*Cc of the two paths broke the step fit
With the top Cc at 4.5 pF and Rb unchanged the top path's Rb*Cc rose to 680 ns while the bus path's
stayed near 430 ns. The lstep bench's post then failed at tt, ss_hot and ff_hot because its fit put
two time constants at the 1.5 ratio bound. The bus Rb went to 39 kohm, so both paths again share one
time constant and the step leaves one droop (`signoff sim signoff/rsb.toml lstep --corner ff_cold`,
0.010% at worst over the five corners).

## F36. The model's port readings failed on the mux and on the larger Cc
The selector's pi (Ron between the capacitance of its two sides) was first fitted from 10 MHz to 1
GHz, and the fit failed at tt with a misfit of 0.152 against 0.1, because above about 300 MHz the bus
selector's arms turn lossy and its rail-side capacitance reads 16% low at 1 GHz. The fit now runs
from 10 to 300 MHz. With the 4.5 pF top Cc the model then stopped at tt, ss_cold and ss_hot, because
the top path's Rb read 149 kohm at 10 MHz and 140 kohm at 30 MHz, past the 5% check. Above 10 MHz
the Rb branch carries under 1/(w*Rb*Cc) of the path's current and the rppd's own capacitance shows,
so Rb is now read at 1 MHz and checked at 3 MHz. The model's code-3 bandwidth is then within 3.7 to
4.8% of the transistors' at the five corners (`signoff sim signoff/rsb.toml model --corner C`).
