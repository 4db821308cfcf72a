Design review
=============

The design was reviewed five times: the whole circuit before it was built (R1 to R7, the lesser points
L1 to L6, and S1), the drawn core, the model and the logic (T1 to T5), the landed IP (U1 to U7), the IP after
the mismatch repair (V1 to V3), and the second monitored rail before it was built (M1 to M5). P and W
rows are the project's own records that later rows rest on. Severity is high where a binding row failed or
would fail, medium where a row held with little margin or a check could pass falsely, and low for
documentation and form. CI is ``make test`` (``.ci/run``), which runs ``signoff run`` on signoff/rsb.toml
and signoff/rsb_core.toml.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 33 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - A PMOS pair over an NMOS mirror cannot lift the OTA's first stage to the PMOS output device's gate at
       ff, 1.32 V, so vbt rails and the output common mode goes to 0.75-0.95 V.
     - high
     - The pair is folded into NMOS diodes under a PMOS mirror, so the first stage sits one PMOS Vsg under vdd
       at every corner.
     - loop bench (vbt_v, vstage1_v) and startup.vocm_v at every corner, CI.
   * - R2
     - NMOS gain-code switches passing the vbb level have 1.6-7.3 kohm at ss_cold, a signal-dependent pole
       near the band.
     - high
     - Transmission gates with the PMOS in an n-well on vbb, sized for Ron·Cseg under 50 ps at ss_cold.
     - ac and thd at every corner, CI; review runs switch_ron and seg_pole at ss_cold.
   * - R3
     - The bus's coupling loss grows with the code (Cgd seen times 1+A), so codes 1-3 fall 0.1-0.5 dB under
       code 0.
     - high
     - Bottom Cc 12.2 pF; seg1 and seg2 sized against the bus load at their own code (base 4, seg1 6, seg2
       12 units).
     - the four gain rows, ac bench at every corner, CI.
   * - R4
     - The kit's 2 nm length mismatch is drawn once per instance, so one-instance devices reach about 35 dB
       CMRR at the worst of 150 draws.
     - high
     - Every core device is a separate unit instance (6 top and 22 bottom a half), bottom length 0.5 um.
     - cmrr bench with 30 samples at every corner, CI; ``make mismatch`` (300 samples).
   * - R5
     - The bottom devices leave saturation at the output's low peak when hot, with vref low at bcs.
     - high
     - vref follows the bottom devices' headroom (rises with temperature, see T5 and U1); bottom Vdsat kept
       at or under 0.18 V at ff_hot.
     - thd at every corner, CI; ``make crossings``.
   * - R6
     - An AC magnitude cannot tell an unstable pole from its mirror, and a short fit window absorbs a slow
       ring, so the 10 nH rows could pass an oscillator.
     - high
     - lstep fits one or two decaying exponentials over 20 ns to 1.2 us with a fixed baseline and checks the
       fitted step against 20 mV times the 10 MHz gain.
     - tests/test_measure.py and tests/test_post.py; lstep at every corner and code, CI.
   * - R7
     - The pin node's negative resistance behind 10 nH is worst at code 0, ff_cold, about -70 to -90 ohm near
       6.5 GHz.
     - medium
     - Rg of 200 ohm on the top gates and 25 ohm on the bottom buses (see V1 for the bus value).
     - lind at every corner and code, CI.
   * - L1
     - A floating differential noise source leaves the pins without a DC path.
     - low
     - Each leg has a noiseless 1 Gohm path to its DC level.
     - noise bench, CI; review run rppd_noise.
   * - L2
     - The reference diode sits at a higher Vds than the bottom devices.
     - low
     - vbb comes from two bottom units as a diode with a small drop from gate to drain.
     - ac bench's operating point, CI.
   * - L3
     - ac, thd, lind and lstep must drive balanced, cmrr from one EMF.
     - low
     - Bench conventions as stated.
     - the decks in benches/.
   * - L4
     - The decoder's outputs must be known while disabled with the code pins unknown.
     - medium
     - Every select is gated with en.
     - ctrl bench (x_outputs), CI.
   * - L5
     - The main bench's code windows must start after start-up has settled.
     - low
     - main waits 8 us after en and measures the last 1 us of each code.
     - main at every corner, CI.
   * - L6
     - CI time was estimated at about 20 minutes.
     - low
     - Short benches, one run a worker.
     - the CI run.
   * - S1
     - A rail droop moves one sense line only, and single-line THD was -33.5 dBc with the first cut's
       0.13 um stack.
     - high
     - The thd bench drives both ways and prints the worse; the core was lengthened (0.25 um top, 0.5 um
       bottom).
     - thd at every corner and the project row thd_10mhz_single_line, CI.
   * - T1
     - A circuit fault planted in the drawn core moves nothing, because the benches simulate the extracted
       netlist.
     - high
     - Circuit faults are planted in blocks that stay schematic (rsb_ctrl, rsb_input).
     - faults check of signoff/rsb.toml, CI.
   * - T2
     - Device parameters read by name do not exist on the extracted core.
     - high
     - The model reads every parameter from port runs that exist on both netlists.
     - model bench at every corner (model_bandwidth), CI.
   * - T3
     - CI ran one configuration, and a layout fault without a build step would see the clean GDS.
     - high
     - ``make test`` builds the GDS and runs every configuration; the layout fault has build = "make gds".
     - the CI run.
   * - T4
     - A static decoder's hold and setup slack pass by construction, and an unconstrained port prints no
       slack.
     - medium
     - set_max_delay 2.0 ns on every pin-to-output path, set_min_delay 0, the flow script fails on any
       unconstrained endpoint. Hold slack is trivial for a combinational decoder on static pins and is
       reported as such.
     - flow bench, CI.
   * - T5
     - Single-line THD was -39.9 dBc at ff, 105 C, 1.08 V, bcs with vref made of the supply and the sheet
       resistance.
     - high
     - vref carries a Vgs difference that rises with temperature; the case is held in CI by three rows at
       ff_hot with vdd 1.08 V.
     - the rows at ff_hot, 1.08 V, CI; ``make crossings``.
   * - U1
     - Under mismatch the output common mode left 0.25-0.35 V at legal crossings (0.242 V at ss, 0 C, 1.08 V,
       bcs; 0.363 V at ff, 105 C, 1.32 V, wcs) and single-line THD reached -39.3 dBc, while the locked
       corners stayed inside.
     - high
     - Every device that sets vref or the OTA's offset is sized for its own sigma at or under about 2 mV, and
       the common mode is centred over the crossings (doc/failures.md).
     - rows output_common_mode_mismatch (30 samples, every corner) and thd_10mhz_single_line_mismatch
       (30 samples, ss_cold), CI; ``make mismatch`` at the worst crossings.
   * - U2
     - The iref pin sat at 0.878 V of 1.08 V at ss_cold behind a cascode in triode, so a real PMOS mirror
       delivered 47.5 uA.
     - high
     - The resistor and cascode are gone and the pin is a self-cascode NMOS diode (two devices a finger,
       the upper one wide), at 0.40-0.48 V.
     - iref bench (PMOS-mirror feed) with rows iref_delivered and output_common_mode_mirror_fed at every
       corner, CI.
   * - U3
     - The replica was 1/6 of a half with 3.36 um bottom fingers, 5.8% denser than the halves, and its
       outputs sat 4.8 mV over vrep.
     - medium
     - A quarter-scale replica of the halves' own fingers (3 top fingers of 1.88 um, 11 bottom fingers of
       2.75 um, each an instance), drawn in the common-centroid rows.
     - ``make gds`` centroid table and LVS in signoff/rsb_core.toml, CI.
   * - U4
     - The Rb fault was judged on the transistor row only, and the model's distortion leaves out the load's
       current (-43.6 against -27.1 dBc single-line at 100 MHz).
     - medium
     - A project row on the model's own high-pass corner, named by the Rb fault. The half's transfer is swept
       with a current into outp as well and each half's output solved with the load's and outp's current
       (F30): single-line THD within 0.2 dB of the transistors at 10, 30 and 100 MHz at tt and ss_cold on
       the single-rail circuit, and within 0.3 dB at tt and 1.3 dB at ss_cold through the mux, whose Ron
       against the signal's level the model leaves out.
     - row model_highpass_corner and its fault, CI; ``make linearity`` (doc/linearity.md).
   * - U5
     - The decoder's hold row is trivial, and the pins' levels and supply domain are unstated.
     - low
     - The datasheet gives VIL and VIH of en, g1 and g0 at the five corners, the vdd domain they must come
       from (a 0.65 V high reads low at ff), that en must be driven, and the hold figure as trivial for a
       combinational decoder. The main bench prints the settling after each code change.
     - bench pins in ``make datasheet`` (doc/integrator.toml); main bench's settle figures, CI.
   * - U6
     - The datasheet lacks what an integrator needs (ratings, levels, input range, supply rejection, disabled
       state, settling).
     - low
     - Datasheet sections for ratings and operating conditions (the kit's process specification), digital
       and reference pins, input range at -40 dBc, supply rejection at 1, 10 and 100 MHz with 30 samples, the
       disabled state, start-up and code-change settling, CMRR and noise against frequency.
     - ``make datasheet`` (doc/integrator.toml); startup and main benches, CI.
   * - U7
     - The review table had no severity column, no script of the project's own measured LU.b and the
       wide-metal spacing, and the files did not follow the house style.
     - low
     - This table; layout/rules.py run by every ``make gds`` with its tests (tests/test_rules.py). Comments
       of the blocks, benches, logic, flow and Makefile are about three quarters bare labels, files have no
       headers or ruled lines, and rsb/model.py holds the equations only (port runs in rsb/ports.py, the
       bench in rsb/bench.py).
     - ``make gds`` and pytest, CI; a comment count of the files (169 of 222 comment lines bare labels).
   * - V1
     - Single-line THD under mismatch failed at ff_cold (2 of 30 samples above -40 dBc, -39.87 at worst) and
       at ff, 0 C, 1.08 V, bcs (-39.81), because vref's I·R term followed the rppd corner (the bcs corners sat
       lowest, 0.264 V at ff_cold) and the common-source half's bottom devices swung their current hardest
       at 0 C, so every cold corner was within about 1 dB of the limit at its nominal.
     - high
     - vref is made of resistor ratios only, a share of a pnp's Vbe and a weak-inversion PTAT term (F26): the
       nominal output common mode is 0.293-0.297 V at 0 C and 0.320-0.325 V at 105 C over the crossings. The
       core's current is 1.2 times higher (F27). A half-scale replica was tried and not kept (F28).
     - rows thd_10mhz_single_line_mismatch (ss_cold) and thd_10mhz_single_line_mismatch_ff_cold, 30 samples
       each, and output_common_mode_mismatch, CI; ``make mismatch`` at every cold crossing and the hot
       low-supply bcs ones (doc/mismatch.md).
   * - V2
     - CI took 52 minutes on 8 cores, three quarters of it in 36 thd runs of 3.2 us at 0.1 ns, and the model's
       fault reran the whole model bench at five corners for one high-pass figure; a 2-core machine would
       not finish within CI's 120 minutes.
     - high
     - The thd transient is 1.3 us at 1.5 ns from a tone started in the coupling networks' steady state,
       within 0.09 dB of the earlier bench at tt, ss_cold and ff_cold (F25, doc/linearity.md); the sample
       rows run the single-line drive alone (bench thd_se); the model's high-pass row and its fault run on
       the short command bench model_hp.
     - ``time .ci/run`` on a fresh clone with an empty HOME: 9 min 33 s on 8 cores, 55.6 min of user plus
       system time (README, Results); ``make thd-check``.
   * - V3
     - Comments claimed that vref took no part of the supply (it moved about 4 mV from 1.08 to 1.32 V), that
       the OTA's degeneration divided its folding devices' mismatch by four or more, and that the iref pin was
       a plain NMOS diode.
     - low
     - The sentences say what the runs show: vref moves 1.1 mV over the supply at tt, gm·R of 1.2 to 2.0
       over the corners divides the mismatch by 2.2 to 3.0, and the pin is a self-cascode (U2).
     - ip/rsb_bias.sp, ip/rsb_ota.sp, this table.
   * - P1
     - Extracted code-3 bandwidth at ss_hot is under the 500 MHz stretch row.
     - low
     - Three attempts recorded (doc/failures.md F11); the row is printed and gates nothing.
     - ac at every corner, CI.
   * - P2
     - The halves and the replica must share their centroids.
     - medium
     - Rows of interleaved A and B units, palindromes with dummies at both ends; the script stops if a
       group's centroids differ by more than one pitch.
     - ``make gds``, CI.
   * - P3
     - The crossings must be run on the settled circuit.
     - medium
     - ``make crossings`` after every sizing change.
     - doc/crossings.md.
   * - P4
     - The CMRR tail must be run on the settled circuit.
     - medium
     - ``make mismatch`` after every sizing change.
     - doc/mismatch.md.
   * - P5
     - Copies of the bias in other files must follow the bias block.
     - medium
     - The decoder's pd load (198 fF, the SDC 40 fF) and the core bench's vbb current (37 against 44 uA) had
       stayed at the circuit before F26 and F27; both now follow rsb_bias (F29).
     - ``sh flow/gate_load.sh`` and ``make flow``; row core_bandwidth_code3, CI.
   * - W1
     - The model must agree with the transistors at every corner.
     - medium
     - Parameters from port runs at the corner (T2).
     - model bench (model_bandwidth), CI.
   * - W2
     - The model's single-line THD was optimistic at high frequency.
     - medium
     - The output current is in the model (U4, F30); the linearity record states where it holds.
     - ``make linearity``.
   * - W3
     - The decoder netlist that the benches simulate must be the routed one.
     - medium
     - ip/rsb_ctrl.sp is generated from the routed netlist and held byte-equal by a [[rebuilt]] entry.
     - ctrl bench and the rebuilt check, CI.
   * - W4
     - Each planted fault must move the figure it claims.
     - medium
     - Faults in rsb_ctrl, rsb_input, rsb_mux, the RTL (s1's enable, sel's polarity) and the layout script,
       each with the row it fails.
     - faults checks of both configurations, CI.
   * - M1
     - The second rail's selectors add capacitance to the coupling dividers: selectors sized for Ron put
       code 0 at -0.94 dB and code 3 at 4.52 dB at ss_hot.
     - high
     - Selectors sized by capacitance: a 7.5 um PMOS beside a 0.5 um NMOS at each top gate, a 180 um NMOS
       beside a 4 um PMOS at each bus, the bus Rg removed; Cc raised to 4.5 pF (top) and 17.5 pF (bus), Rb·Cc
       680 ns on both paths (F31 to F35). Code 3 is 5.606 dB at ss_hot through either rail and 5.519 dB at
       ss, 105 C, 1.08 V, bcs, 0.41 and 0.32 dB above its floor; over 30 mismatch samples there the lowest is
       5.508 dB (0.31 dB).
     - gain rows and rail1_gain_code0 to 3 at every corner, CI; the ac bench at ss_bcs_lv_hot in ``make
       crossings`` (doc/crossings.md); ``signoff sim review/crossings.toml ac --corner ss_bcs_lv_hot
       --samples 30``.
   * - M2
     - A bus selector's own capacitance lowers the code-3 bandwidth by up to 22%, and the model has no mux
       block.
     - high
     - The bus selector near its best Ron·C (180 um, F34) and the bus Rg removed: code-3 bandwidth 2.3 to 4.9%
       under the single-rail circuit's at the five corners (511.5 MHz at ss_hot). rsb_mux is among the
       model's cells, and each path passes its selector's Ron between the capacitance of its two sides, read
       from two-port runs (F36): model bandwidth within 3.7 to 4.8%. Over 30 mismatch samples at ss_cold the
       lowest code-3 bandwidth is 530.5 MHz against 536.2 MHz nominal (``signoff sim signoff/rsb.toml ac
       --corner ss_cold --samples 30``).
     - bandwidth_code3, rail1_bandwidth_code3 and model_bandwidth at every corner, CI; the single-rail
       figures from the ac bench on eea8f69 (F34).
   * - M3
     - A rail-change row with idle rails passes a circuit that misses 4 mV by 1 us with a tone present.
     - medium
     - Bench railsw: 2 and 3 MHz tones on the two rails at about 0.4 Vppd out, code 3, sel rising through a
       1 ns edge at a peak of rail 0's tone, against a run that selects rail 1 throughout. The difference
       from 1 us on is 1.62 to 2.17 mV, and it stays within 4 mV from 0.43 to 0.60 us after the edge.
     - rail_change_settling at every corner, CI; railsw in ``make crossings``.
   * - M4
     - An RTL slip in sel cannot fail a transistor row, because the benches simulate the generated netlist.
     - medium
     - sel is in the logic bench's truth table (32 vectors, RTL and gates) and its reset test (sel unknown
       while disabled); a polarity slip in the RTL fails the bench (96 failures), and m0 and m1 crossed on
       rsb_mux's ports put rail 1's gain at -2.1 dB.
     - faults rtl_sel_polarity.patch (logic_bench) and mux_select_crossed.patch (rail1_gain_code3), CI.
   * - M5
     - A PMOS-only top selector floats the core's gates in power-down.
     - medium
     - Transmission gates at the top gates: a 0.5 um NMOS passes the 0 V of power-down. With en low the top
       gates follow vbt to within a millivolt at every corner, and start-up from en takes 3.7 to 5.7 us.
     - disabled bench (gate levels, ``make datasheet``); startup_time at every corner, CI.
