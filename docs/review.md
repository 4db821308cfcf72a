# Review table

Each finding of the design review of the plan (R1 to R7 and its lesser points L1 to L6), of
the second review of the plan (S1), of the review of the plan for the drawn core, the model
and the logic (T1 to T5), the drawn core's own records (V1 to V4), and the records of the
model, the linearity, the decoder's netlist and the last planted faults (W1 to W4), with what
handles it, the test or run that covers it, and what that run gave.

"Whole run" is `.ci/run` (`make test`) on a clean clone of commit 442adf7, 2026-12-25
12:42-12:49 UTC (the same figures as the run of 0cee028, 12:12-12:21): `signoff run` of
signoff/rsb_core.toml and signoff/rsb.toml, five corners, cmrr with 30 fixed-seed mismatch
samples at each. In it rsb_core is **extracted** from its drawn layout and the other blocks
are simulated from their SPICE netlists (schematic). "Review run" is `signoff sim
review/review.toml BENCH --corner CORNER` on the schematic blocks, before the core was
drawn; L2's figures are from the operating points of the last whole run before the drawing
(schematic). Crossings and the 300-sample tail are in V3 and V4. Rows that name a "whole
run of commit b957a50" (2026-12-25 14:43-15:00 UTC) or "of commit 691e2ba" (15:33-15:47 UTC)
cite those runs of `.ci/run` on a clean clone, which added the model, the decoder's benches
and flow, the generated decoder netlist and the two last faults; their analog figures equal
the earlier run's to the digits quoted, except where a row says otherwise.

| # | finding | handled by | test or run | result |
|---|---|---|---|---|
| R1 | The OTA's two stages cannot agree on a DC level at ff, 1.32 V | rsb_ota: PMOS pair folded into NMOS diodes, mirrored into a PMOS-mirror first stage (n1 one PMOS Vsg below vdd, at the output device's current density) | loop bench at every corner (CI): vbt_v, vstage1_v; startup.vocm_v at ff_cold and ff_hot | whole run (extracted core): vbt 0.771 V and n1 1.023 V at ff_cold, 0.790 V and 1.115 V at ff_hot; output common mode 0.283 V (ff_cold), 0.324 V (ff_hot). At ss_cold vbt 0.874 V and n1 0.686 V, 0.21 V under the 1.08 V supply for the output device (docs/failures.md F7) |
| R2 | Gain-code switches at the vbb level have no drive at ss_cold | transmission gates, PMOS in an n-well on vbb; the 0.5 um bottom lowers vbb to 0.43 V at ss_cold, where the NMOS conducts | ac and thd at ss_cold (CI runs them at every corner); review runs switch_ron and seg_pole at ss_cold | whole run (extracted core), ss_cold: gains 0.16, 2.65, 4.54, 6.02 dB, bw_c3 530.6 MHz, THD -56.9 dBc balanced, -41.7 dBc single-line. Review runs (schematic): switch_ron: seg2 73-260 ohm, seg1 145-520 ohm over vbb +-60 mV; seg_pole: Ron*Cseg 46 ps (seg2), 47 ps (seg1), under the 50 ps target (the first cut missed it: F3) |
| R3 | The coupling loss depends on the code | bottom Cc 12.2 pF; segments sized against the bus load at their own code (base 4, seg1 6, seg2 12 units) | ac bench's four gains at every corner (the gain rows) | whole run (extracted core): code errors at tt +0.10, +0.06, -0.02, -0.13 dB; worst +0.18 dB (code 0, ff_cold) and -0.43 dB (code 3, ss_hot); within +-0.8 dB. The bus load per code, from the model bench's port runs (par_cbus_c0_ff to par_cbus_c3_ff, whole run of commit 691e2ba): 219, 450, 659, 916 fF at tt; 894-939 fF at code 3 over the corners, against the 12.2 pF Cc |
| R4 | The kit's length mismatch does not shrink with area | every core device a separate unit instance: 6 top and 22 bottom a half; replica 1 + 3; bottom length 0.5 um | cmrr bench with 30 samples per corner (CI) | whole run (extracted core): tt worst of 30 samples 50.5 dB, median 64.0 dB; worst of 150 over the five corners 49.1 dB (ss_cold, sample 20); untrimmed output offset sigma 2.20-2.26 mV over the corners. 300 samples: V4 |
| R5 | The bottom devices leave saturation at the output's low peak, hot | the worst case in this core is ff_hot, not the wcs corners: vref rises with temperature on a small tap (F9, F10); bottom Vdsat 0.15 V at tt, 0.18 V at ff_hot (operating points of the F10 exploration runs, schematic) | thd at ff_hot and ss_hot in CI (all corners); the ss/bcs/105 C crossing outside CI | whole run (extracted core): ff_hot -56.9 dBc balanced, -44.8 dBc single-line; ss_hot -56.4 and -44.7 dBc; ff_hot at 1.08 V -42.9 dBc (project rows, T5). Crossings (V3): ss, 105 C, 1.08 V, bcs -43.4 dBc; the worst crossing is cold, ss, 0 C, 1.08 V, bcs, -41.0 dBc |
| R6 | The two 10 nH rows can pass a failing buffer | lstep is the stability check: fixed baseline, one or two exponentials (tau > 50 ns) over 20 ns to 1.2 us, fitted step checked against 20 mV x A(10 MHz) within 20%, 5 ps steps over the first 20 ns | measurement tests: two-time-constant droop, slow ring, growing ring, garbled and cut waveforms (tests/test_measure.py, tests/test_post.py); lstep at every corner and code (CI) | pytest passes (154 tests in the whole run of 442adf7; 198 with the model's and the datasheet's tests in the run of 691e2ba); whole run (extracted core): ringing at most 0.0084% (ss_cold), every fitted step within 20% of the expected (the bench fails otherwise) |
| R7 | The Colpitts estimate was off | Rg 200 ohm on the top gates, 100 ohm on the bottom buses | lind at ff_cold, code 0 (CI runs every corner and code) | whole run (extracted core): peaking 0.0117 dB at ff_cold, the worst over all corners and codes. A shorted Rg is not planted: T1 records why |
| L1 | Noise bench: a floating source leaves the pins without a DC path | each leg has a 1 Gohm noisy=0 resistor to its DC level; 50 ohm noiseless | noise bench at tt (CI); review run rppd_noise at tt | whole run (extracted core): en 3.00 nV/rtHz at 10 MHz (the bus Rg is now 25 ohm, F11). Review run rppd_noise (schematic): one 148.7 kohm rppd gives 49.42 nV/rtHz against sqrt(4kTR) = 49.64 nV/rtHz (ratio 0.996), so the kit's rppd makes its thermal noise in .noise |
| L2 | Reference mirror: the diode sits at a higher Vds than the bottom devices | rsb_bias: vbb from two bottom units (0.5 um) as a diode with 1.7 kohm from gate to drain (drain 0.06 V under vbb); feed current set by simulation | operating points of the ac bench (last whole run before the drawing, schematic) | bottom unit 18.8 uA at tt (413 uA a half), 17.3 uA at ss_cold, 20.7 uA at ff_hot |
| L3 | ac, thd, lind, lstep drive balanced; cmrr from one EMF | bench conventions | the decks (benches/) | as written; thd also drives the whole EMF on inp (S1) |
| L4 | logic_reset: outputs known while disabled with code pins unknown, and after enable | rtl/rsb_ctrl.sv gates every select with en (0 & x = 0); tb/rsb_ctrl_tb.sv's reset test holds en low with g1, g0 at x, at z and half-known, then enables each code, then disables again (9 states), on the RTL and on ip/rsb_ctrl.sp's cells | ctrl bench (CI), x_outputs | whole run of commit b957a50: x_outputs = 0 and failures = 0 (RTL and gate level). The RTL fault (s1's enable term missing) gives failures 10 and x_outputs 8 (W4) |
| L5 | main: the code windows start after start-up has settled | main waits 8 us after en (startup settles in 1.5-2.5 us over the corners) and measures each code's last 1 us | main at every corner (CI) | whole run (extracted core): gain error 0.13 dB at tt, worst 0.44 dB (ss_hot) |
| L6 | CI time about 20 minutes | benches short; one run a worker | whole run | whole run: 7 min 5 s on 8 cores for both configurations, the GDS and pytest (the run of 0cee028: 8 min 42 s, with the crossings running beside it). With the model bench (about 5 minutes a corner, the corners in parallel), the decoder's flow run twice (once to build its netlist, once as the flow bench, under 1 minute each) and the two new faults: about 14 minutes (run of 691e2ba, 15:33-15:47 UTC, with `make linearity` running beside it on two cores) |
| S1 | THD tested only with balanced drive, though a rail droop moves one line | thd bench also drives the whole EMF on inp, inn quiet, at the same 0.4 Vppd; thd_dbc is the worse of the two; the single-line figure is also a row of the project's configuration (thd_10mhz_single_line). The core was redesigned for it (F2) and vref reworked (F9, F10) | thd at every corner (CI) | whole run (extracted core): single-line -43.2 dBc (tt), -41.7 dBc (ss_cold, worst of the five corners), -42.9 dBc at ff_hot and 1.08 V; met at every corner and crossing (V3); first cut -33.5 dBc (F2) |
| T1 | A circuit fault planted in the core cannot be caught once the core is drawn | the circuit fault is planted in rsb_ctrl, which stays schematic: tests/faults/ctrl_code_bits_crossed.patch crosses the two code bits (since ip/rsb_ctrl.sp is generated from the routed decoder, W3, it swaps the pins of the g0 and g1 input buffers), [[fault]] in signoff/rsb.toml with fails = "spec:gain_code1". The shorted top-gate Rg of R7 is not planted: by the review's reading (pin resonance near 1.3 GHz with Q near 1.5 behind 53 ohm; a plain follower of equal current behind 50 ohm and 10 nH peaked 0.007 dB) it would not be caught at the specification's source, and no run here contradicts that (none was made with Rg shorted) | signoff run signoff/rsb.toml (CI), faults check; `signoff sim signoff/rsb.toml ac --corner tt` on a patched copy | whole run of commit b957a50: faults 3 of 3 passed (this one, W4's two). Patched copy at tt, on the generated decoder: code 1 gives 4.424 dB (limit 1.7-3.3), code 2 2.562 dB |
| T2 | The model's device parameters do not exist on the extracted core | rsb/model.py reads no device parameter: every parameter comes from its own port runs at the corner (each port fed DC through 1 kH and driven through 1 F, the blocks wired as rsb_top wires them): gta and gba to outp per code, G and C_out at outp, the gates' and the bus's admittance per code, the switches' pole, rsb_input's Cc, Rb, Rg per path (read with vbt and vbb held at AC ground) and each bias node's own impedance from its own run (common mode only, F20), one half's DC transfer; the model bench lists all five cells, so its $SIGNOFF_NETLIST holds the extracted core | model bench at every corner (CI), row model_bandwidth | whole run of commit 691e2ba: the model bench ran at all five corners on the extracted core (its $SIGNOFF_NETLIST) and read every parameter at the ports; bw_err_pct 0.09 (tt), 1.03 (ss_cold), 0.47 (ss_hot), 0.29 (ff_cold), 0.03 % (ff_hot) |
| T3 | CI runs one configuration, and the layout fault would see the clean GDS | `make test` runs `make gds`, then `signoff run` on every signoff/*.toml (rsb_core first), and fails if any fails; the layout fault (tests/faults/layout_seg2_drain_short.patch: XBA22's drain on the outn track) has build = "make gds", fails = "lvs", and keeps the centroids (the script's table is unchanged under it) | `.ci/run` on a clean clone with an empty HOME | whole run of commit 0cee028: rsb_core SIGNOFF PASS (drc, lvs, pex, spec, faults 1 of 1: caught by lvs); rsb SIGNOFF OPEN (only pending rows open); 8 min 42 s on 8 cores |
| T4 | A static decoder's slack rows pass by construction | flow/rsb_ctrl.sdc: no clock; set_max_delay 2.0 ns from every pin to every output (a tenth of the 20 ns after which the ringing row judges a step; the main bench holds a code for 2 us) and set_min_delay 0; loads from the switch gates' charge (flow/gate_load.sh, F16); derate 0.95 / 1.05; slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty; flow/sta.tcl fails on a check_setup warning, an output with no max or min path, an input that starts none, or a slack that is not finite; core 60 x 60.48 um in a 96.48 x 98.28 um die for the stock grid (F14). The ctrl and flow benches list no cell | flow bench (CI): flow.setup_slack_ns, hold_slack_ns, violations; a run with pdb's constraint removed | whole run of commit b957a50: setup slack 0.884 ns (slow, en to s1), hold slack 0.261 ns (fast, en to pdb), 0 violations (route DRC 0, antenna nets 0), 14 cells; ORFS 37 s. With pdb's max_delay removed the script exited 1 (a run while the script was written) |
| T5 | The single-line THD fails at legal crossings; sizing was to change after the crossings | vref reworked (docs/failures.md F10): the Vgs difference of two NMOS at 8:1 density on a 0.158 V level, so it no longer falls with a low supply and bcs resistors; sizing (F11) settled before the drawing, the crossings and the tail were run after it; the project's rows thd_10mhz_ff_hot_low_supply, thd_10mhz_single_line_ff_hot_low_supply and output_common_mode_ff_hot_low_supply hold ff_hot at 1.08 V in CI | thd and startup at ff_hot with at = {vdd = 1.08} (CI); make crossings (V3) | whole run of commit 0cee028: -42.90 dBc (both THD rows) and 0.302 V at ff_hot, 1.08 V (the F9 circuit: -39.90 dBc); crossings: ss, 105 C, 1.08 V, bcs -43.41 dBc (was -40.24) |
| V1 | Extracted bandwidth and the stretch attempts | rsb_core's layout key in signoff/rsb.toml: every bench simulates the extracted core (132 capacitors, devices with pre_layout=0); three stretch attempts (F11), the last kept (bus Rg 25 ohm) | ac bench at every corner (CI); signoff/rsb_core.toml's core-alone row | whole run of commit 0cee028, code-3 bandwidth on the extracted core: 566.0 (tt), 530.6 (ss_cold), 491.7 (ss_hot), 608.0 (ff_cold), 537.0 MHz (ff_hot): the 350 MHz row met, the 500 MHz stretch missed at ss_hot only (and at the crossing ss, 105 C, 1.08 V, bcs: 485.2 MHz, V3). Output wiring 58.2 / 58.5 fF (F12). Core alone (signoff/rsb_core.toml, core_bw on the extracted core, ideal bias, vref 0.30 V): 507.8 MHz at ss_hot, 545.6-642.0 MHz at the others, limit 350 MHz |
| V2 | Common-centroid placement | layout/rsb_core.py: four rows (top; three bottom rows), each a palindrome of interleaved A and B units with dummies at both ends; replica top at the top row's centre, its three bottom units at the middle bottom row's centre; the script exits non-zero if a group's A and B centroids differ by more than one pitch (2.5 um) | `make gds` (every CI run) | table printed in the CI run of commit 0cee028: top, base, seg1, seg2, replica top against the halves' top, replica bottom against the halves' bottom: A and B centroids equal (0.000 um apart) for every group |
| V3 | The crossings on the settled circuit | review/crossings.toml (generated from signoff/rsb.toml, so it simulates the drawn core), 21 corners: the lock's five, ss at 1.32 V and ff at 1.08 V, each process against the other passives' corner, sf and fs at the supply and temperature ends | `make crossings` (outside CI), 2026-12-25 16:01-16:29 with the generated decoder (12:03-12:25 with the six-cell one gave the same figures to the digits quoted) | docs/crossings.md: no failure in thd, ac, loop, startup at any of the 21 corners. Worst THD -41.02 dBc (ss, 0 C, 1.08 V, bcs); output common mode 0.260-0.344 V; code-3 gain 5.47-6.12 dB; bandwidth 485.2 MHz at least (stretch missed there and at ss_hot); phase margin 85.4 deg at least; start-up 2.46 us at most |
| V4 | The mismatch tail on the settled circuit | every core device a separate instance (R4), drawn common-centroid (V2); cmrr simulated on the extracted core | `make mismatch` (outside CI): cmrr with 300 fixed-seed samples at ss_cold, the corner of the worst of 30 samples in the whole run of commit 0cee028 (49.1 dB) | docs/mismatch.md (2026-12-25 16:05, rerun with the generated decoder; 12:30 with the six-cell one gave the same figures): worst 49.11 dB (sample 20), median 64.01 dB, none of 300 under 34 dB or under the 40 dB stretch; untrimmed output offset sigma 2.18 mV, largest 6.2 mV. An earlier run of the same command at ss_hot (12:04, same circuit): worst 49.91 dB, median 63.76 dB, offset sigma 2.12 mV |
| W1 | The model's agreement at every corner | rsb/model.py: the circuit's equations (docstring), parameters from port runs (T2); `python3 -m rsb.model bench` prints bw_err_pct and the model's gain per code, high-pass corner, CMRR, THD and noise beside the transistors'; tests/test_model.py checks its measurement code on known answers (single-pole RC, known harmonics, a garbled or cut file) | model bench at every corner (CI), row model_bandwidth (at most 10%) | whole run of commit 691e2ba: largest error 1.03 % at ss_cold (model 536.0 MHz, transistors 530.6 MHz); code-3 bandwidth model / transistors 565.5 / 566.0 (tt), 494.0 / 491.7 (ss_hot), 606.3 / 608.0 (ff_cold), 536.8 / 537.0 MHz (ff_hot); high-pass corner within 0.3-0.4 % (518.4 / 516.6 kHz at tt); gains per code within 0.02 dB; noise 7-15 % low (the switches' channels and the bias nodes are left out); single-line THD at 10 MHz 2.2-4.2 dB low (F19). The datasheet's reported figures list every pair |
| W2 | The linearity record | review/linearity.py (`make linearity`, outside CI): the model bench at tt and ss_cold, THD over 0.1-0.8 Vppd and 1-200 MHz for both drives, and one transistor run at 100 MHz single-line for each | docs/linearity.md, made 2026-12-25 15:41 UTC by `make linearity` | at 0.4 Vppd and 10 MHz the model gives -58.3 dBc balanced and -47.4 dBc single-line at tt (transistors -57.3 and -43.2). The transistors' single-line THD at 100 MHz is -27.1 dBc (tt) and -27.4 dBc (ss_cold), the model's -43.6 and -31.1: the load's current modulates the stack (F19; review run thd_hf at tt, schematic core: -27.5 dBc with 1 pF a side, -39.5 dBc with 0.1 pF). Not a row of the specification (THD is at 10 MHz); stated in the datasheet |
| W3 | Which decoder netlist the benches simulate, and how it is held to the RTL | ip/rsb_ctrl.sp is generated by flow/rsb_ctrl_sp.py from the flow's routed netlist (6_final.v): 14 cells (the logic, the flow's port buffers, buf_2 on s2 and s2b). The ctrl bench runs rtl/rsb_ctrl.sv and a structural view of ip/rsb_ctrl.sp's cells (tb/sp2v.py, on the kit's Verilog models) against one truth table; the [[rebuilt]] entry of signoff/rsb.toml and flow/flow.sh require ip/rsb_ctrl.sp byte-equal to what the generator writes | ctrl bench, flow bench and the rebuilt check (CI) | whole run of commit b957a50: failures 0, x_outputs 0; rebuilt 1 of 1 passed; flow's comparison passed. On the generated decoder at tt: gains 0.100 / 2.562 / 4.424 / 5.892 dB and main gain error 0.134 dB, as on the six hand-placed cells before |
| W4 | The two new planted faults and the figures they moved | tests/faults/rtl_s1_enable_missing.patch (s1 = g0 in the RTL), fails = "spec:logic_bench"; tests/faults/input_bus_rb_decade_low.patch (the bus paths' Rb in rsb_input drawn l 4.8 um for 48 um, 2.5 kohm for 24.7 kohm), fails = "spec:highpass_corner" | faults check of signoff run signoff/rsb.toml (CI); the model bench and the ac bench on a patched copy at tt | whole run of commit b957a50: faults 3 of 3 caught. RTL fault: failures 10, x_outputs 8 (ctrl bench on a patched copy). Rb fault, patched copy at tt: transistors hp_khz 2941 (was 516.6; limit 1000), gain_c3 5.12 dB; model bench on the patched copy at tt: model_hp_khz 2888.4 against tr_hp_khz 2941.2 (unpatched 518.4 against 516.6), bw_err_pct 0.419 |
