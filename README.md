# rowsensebuffer

A wideband programmable-gain input buffer on IHP SG13G2 (sg13_lv devices, one supply of 1.08
to 1.32 V, 0 to 105 C). It takes the AC-coupled remote-sense pair of an AI accelerator's core
rail from a 100 ohm differential source and drives the droop monitor's ADC, 1 pF per side:
gain 0, 2.5, 4.4 or 6.0 dB by a 2-bit code, 350 MHz or more at code 3, within 2 mW.

In place of a source follower, which is below unity, does not reject ground bounce and forms
a Colpitts oscillator with package inductance at its gate, it uses the complementary
stacked-NMOS stage (Horiki and Fukuda, "Simulation study of analog input buffer
characteristics for low-voltage operation in CMOS integrated circuits", section 2.2). In
each half two stacked NMOS carry one current; one input drives the top gate as a follower,
the other the bottom gate as a common-source stage:

    A = (gm1 + k*gm2) / (gm1 + gmb1 + gds)

The bottom device is a base segment worth gmb1 + gds (code 0: unity) plus segments of G/3
and 2G/3 (G = gm1 + gmb1 + gds), so code c gives A = 1 + c/3. Two halves with crossed inputs
make a pseudo-differential buffer; ground bounce reaches both outputs alike and the ADC
rejects it.

## Block diagram

```
  inp ─┬─ Cc 2.0p ─┬─ Rg 200 ── gta ─┐                        ┌── top A (6 units) ─ outp ──┤ 1 pF
       │           └─ Rb 150k ─ vbt  │   rsb_core              │   bottom A: base 4, seg1 6, seg2 12 units ← gba
       └─ Cc 12p ──┬─ Rg 25 ─── gbb ─┤   half A: top gta, bottom gba
                   └─ Rb 25k ── vbb  │   half B: top gtb, bottom gbb
  inn ─┬─ Cc 2.0p ─┬─ Rg 200 ── gtb ─┤   replica (1/6 of a half): top vbt, bottom vbb ─ vrep
       │           └─ Rb 150k ─ vbt  │                         └── top B ─ outn ──┤ 1 pF
       └─ Cc 12p ──┬─ Rg 25 ─── gba ─┘                              bottom B ← gbb
                   └─ Rb 25k ── vbb
      rsb_input (a)                    segment gates ← bus (s=1) or ← vbb (sb=1), transmission gates

  vref 0.27-0.32 V ─(+)┐
  vrep ────────────(−)─┤ rsb_ota (c): PMOS pair folded into NMOS diodes, PMOS-mirror stage, PMOS CS output, Miller ─ vbt
  iref 50 uA ─ rsb_bias (d): vbb (decoupled), vref (Vgs difference rising with temperature on a small tap), vbn, vbp; pd/pdb divert and clamp
  en g1 g0 ─ rsb_ctrl (kit standard cells): s1 s1b s2 s2b pd pdb                   vdd, vss: one supply
```

| block | file | ports |
|---|---|---|
| rsb_input (a) | ip/rsb_input.sp | inp inn vbt vbb gta gtb gba gbb vss |
| rsb_core (b) | ip/rsb_core.sp | gta gtb gba gbb vbt vbb s1 s1b s2 s2b outp outn vrep vdd vss |
| rsb_ota (c) | ip/rsb_ota.sp | vinp vinn out vbp vbn pd pdb vdd vss |
| rsb_bias (d) | ip/rsb_bias.sp | iref pd pdb vbb vbn vbp vref vdd vss |
| rsb_ctrl (logic) | rtl/rsb_ctrl.sv; ip/rsb_ctrl.sp generated from the routed netlist | en g1 g0 s1 s1b s2 s2b pd pdb vdd vss |
| rsb_top (wiring, no device) | ip/rsb_top.sp | inp inn outp outn iref en g1 g0 vdd vss |

## Results

The datasheet, doc/datasheet.md, gives every row's least, typical and greatest figure, the
reported figures and the main curves, generated from the same run as this table.

Every figure below is from the whole run of `.ci/run` (`make test`) on a clean clone of commit
691e2ba, 2026-12-25 15:33-15:47 UTC, worst over the five locked corners (tt; ss at 1.08 V, 0
and 105 C, wcs passives; ff at 1.32 V, 0 and 105 C, bcs passives), CMRR over 30 fixed-seed
mismatch samples at each corner. In that run the gain core **rsb_core is drawn and
extracted** (layout/rsb_core.py, Magic's extraction through signoff: devices and 132
wiring capacitors); rsb_input, rsb_bias, rsb_ota and rsb_ctrl are simulated from their SPICE
netlists with estimated wire loads. So every row's figure is on the extracted core and the
schematic of the other blocks ("extracted core" below); the transistor rows that the
specification binds to extracted transistors (gains, code-3 bandwidth, peaking, ringing)
depend on the core's devices and wiring, which are extracted. signoff's own table
(build/signoff/rsb/spec/table.md) labels the run's status "met on the schematic", which is
its word for a run in which not every block is extracted.

| row | limit | worst (where) | typical | status (netlist) |
|---|---|---|---|---|
| gain, code 0 | -0.8 to 0.8 dB | 0.18 dB (ff_cold) | 0.10 dB | met (extracted core) |
| gain, code 1 (2.50 dB) | 1.7 to 3.3 dB | 2.31 / 2.67 dB (ss_hot / ff_cold) | 2.56 dB | met (extracted core) |
| gain, code 2 (4.44 dB) | 3.6 to 5.2 dB | 4.13 dB (ss_hot) | 4.42 dB | met (extracted core) |
| gain, code 3 (6.02 dB) | 5.2 to 6.8 dB | 5.59 dB (ss_hot) | 5.89 dB | met (extracted core) |
| bandwidth, code 3 | >= 350 MHz | 491.7 MHz (ss_hot) | 566.0 MHz | met (extracted core) |
| bandwidth, code 3, stretch | >= 500 MHz | 491.7 MHz (ss_hot) | 566.0 MHz | **missed at ss_hot** (extracted core); met at the other four corners; three attempts in doc/failures.md F11 |
| high-pass corner, worst code | <= 1000 kHz | 637.6 kHz (ff_cold) | 516.6 kHz | met (extracted core) |
| CMRR at 10 MHz, code 3 (stretch 40 dB) | >= 34 dB | 49.1 dB (ss_cold, sample 20) | 50.5 dB worst of 30 | met, stretch met (extracted core) |
| peaking with 10 nH | <= 2 dB | 0.012 dB (ff_cold) | 0.006 dB | met (extracted core) |
| ringing with 10 nH by 20 ns | <= 1 % | 0.0084 % (ss_cold) | 0.0071 % | met (extracted core) |
| replica-loop phase margin | >= 55 deg | 85.4 deg (ff_hot) | 87.6 deg | met (extracted core) |
| THD at 10 MHz, 0.4 Vppd, code 3 (worse of balanced and single-line drive) | <= -40 dBc | -41.7 dBc (ss_cold, single-line) | -43.2 dBc (balanced -57.3) | met (extracted core) |
| THD, single-line drive (project row) | <= -40 dBc | -41.7 dBc (ss_cold) | -43.2 dBc | met (extracted core) |
| THD, both rows, at ff, 105 C, 1.08 V, bcs (project rows) | <= -40 dBc | -42.9 dBc | | met (extracted core) |
| input-referred noise at 10 MHz | <= 12 nV/rtHz | | 3.00 nV/rtHz | met (extracted core) |
| supply power | <= 2 mW | | 1.21 mW | met (extracted core) |
| main, whole circuit with its logic, worst gain error | <= 0.8 dB | 0.44 dB (ss_hot) | 0.13 dB | met (extracted core) |
| start-up (later of supply ramp and enable) | <= 20 us | 2.46 us (ss_cold) | 1.93 us | met (extracted core) |
| output common mode | 0.25 to 0.35 V | 0.278 / 0.324 V (ss_cold / ff_hot) | 0.291 V | met (extracted core) |
| output common mode at ff, 105 C, 1.08 V, bcs (project row) | 0.25 to 0.35 V | 0.302 V | | met (extracted core) |
| core alone (signoff/rsb_core.toml), code-3 bandwidth | >= 350 MHz | 507.8 MHz (ss_hot) | 596.2 MHz | met (extracted core, ideal bias) |
| model bandwidth against transistors | <= 10 % | 1.03 % (ss_cold) | 0.09 % | met (model bench: parameters from port runs at each corner, transistors on the extracted core) |
| decoder: bench failures, unknown outputs (reset test) | 0 / 0 | 0 / 0 | | met (Icarus: RTL and ip/rsb_ctrl.sp's cells) |
| decoder: setup slack, hold slack, routing violations | >= 0 ns / >= 0 ns / 0 | 0.884 ns (slow) / 0.261 ns (fast) / 0 | | met (the kit's stock OpenROAD flow, slow and fast Liberty, 5% derate) |

The stretch bandwidth (500 MHz at every corner, extracted) did not come within the three
attempts decided with the sizing (doc/failures.md F11): the settled sizing is the one
drawn, and the stretch row stays printed as missed at ss_hot (491.7 MHz, 1.7% short).

Untrimmed output offset, from the same run's cmrr samples (30 a corner, the same seeds at
each corner): sigma 2.24 mV (tt), 2.26 (ss_cold), 2.20 (ss_hot), 2.26 (ff_cold), 2.21 mV
(ff_hot); mean -0.73 to -0.78 mV; largest 5.5 mV. Power at ff_hot, the highest of the five
corners (the locked row is judged at tt): 1.49 mW (`signoff sim signoff/rsb.toml power
--corner ff_hot` on the drawn core, 2026-12-25 12:40). Disabled supply current besides the 50 uA reference: 0.018 uA at tt.

Distortion above 10 MHz is not a row of the specification: with the whole EMF on one line it
grows with frequency, to -27.1 dBc at 100 MHz, 0.4 Vppd, tt (transistor run of `make
linearity`, doc/linearity.md), because the load's current modulates the stack's (doc/failures.md F19).

Outside CI, on the circuit as committed (2026-12-25 16:01-16:29, with the generated
decoder): the specification's crossings (`make crossings`, 21
corners, doc/crossings.md) met every row, worst THD -41.0 dBc at ss, 0 C, 1.08 V, bcs, the
output common mode within 0.260-0.344 V; the stretch bandwidth also missed at ss, 105 C,
1.08 V, bcs (485.2 MHz). CMRR under 300 mismatch samples (`make mismatch`,
doc/mismatch.md) is in doc/design_review.rst (V4). The rows not met and the parts not built yet
are listed in `signoff/pending`, with their reasons. The design review's findings and the
runs that cover them are in doc/design_review.rst; design failures met on the way, with their
causes and fixes, in doc/failures.md.

## Layout

![rsb_core layout](doc/rsb_core_layout.png)

The gain core and its replica (rsb_core) are drawn by layout/rsb_core.py from the kit's
PCells (sg13_lv_nmos, sg13_lv_pmos, ptap1, ntap1), four rows of unit devices on a 2.5 um
pitch: the top units of both halves in one row, the bottom units in three, each row a
palindrome of interleaved half-A and half-B units with dummies at its ends, the replica's
units at the centre; the gain-code switches below, their PMOS in one n-well on vbb. The
script prints each matched group's centroid for both halves and stops if they differ by
more than one pitch (doc/design_review.rst V2). DRC (the kit's KLayout deck): 0 errors; LVS: match
(signoff/rsb_core.toml, the CI run above). doc/rsb_core_layout.png is drawn from the built
GDS by layout/plot_png.py (`make layout-png`). Not checked: antenna and density rules
(signoff runs neither on this block) and current density in the output straps (two 1.5 um
Metal3 straps and a 0.4 um Metal2 track per row for each output's 0.4 mA); no
electromigration run was made.

- Area of the drawn core: 2855 um2 (rsb_core.area_um2, the CI run above).
- Estimate for the whole IP, not drawn: the MIM capacitors dominate: rsb_input's four
  coupling capacitors (2 x 36.5 um square, 2 x 90 um square: 18,900 um2), rsb_bias's
  decoupling (45 um square on vbb, 26 um square on vref: 2,700 um2) and the OTA's Miller
  capacitor (28 um square), plus rsb_input's resistors (the top paths' Rb are 295 um long) and the bias and
  OTA devices: about 30,000 um2 with spacing, i.e. about 0.03 mm2. This is an estimate from
  the netlists' sizes, not a drawing.

## The decoder: RTL, benches, flow

rtl/rsb_ctrl.sv is the decoder (s1 = en & g0, s2 = en & g1, their complements, pd = !en,
pdb = en): combinational, on static pins. The kit's stock OpenROAD flow ($FLOW_HOME, platform
ihp-sg13g2) routes it by flow/flow.sh (`make flow`), timed at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5% derate. With no clock to time against, the SDC
(flow/rsb_ctrl.sdc) holds every path from en, g1, g0 to each output to 2.0 ns with
set_max_delay and set_min_delay 0, with output loads from the switch gates' charge
(flow/gate_load.sh); the script fails on an unconstrained endpoint or a slack that is not
finite (design review T4).

The decoder that every transistor bench simulates, ip/rsb_ctrl.sp, is **generated** by
flow/rsb_ctrl_sp.py from the routed netlist (6_final.v): 14 cells, the logic plus the flow's
port buffers, with buf_2 drivers on s2 and s2b. It is held to the RTL in two ways: the ctrl
bench (tb/ctrl.sh, `make ctrl`) simulates both rtl/rsb_ctrl.sv and ip/rsb_ctrl.sp's cells (a
structural Verilog view written by tb/sp2v.py, on the kit's Verilog cell models) against the
same truth table in Icarus, every input combination and a reset test with the code pins
unknown; and sign-off's [[rebuilt]] entry, like flow/flow.sh itself, requires ip/rsb_ctrl.sp
to be byte-equal to what the generator writes from the routed netlist (`make ctrl-sp`).

## Tools this project needs

- `signoff`, the machine's sign-off command (`signoff help`). It runs the benches at the
  locked corners, with mismatch where a row has samples, and judges every figure. Its last
  line is its verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means all that
  failed is on the pending list, and SIGNOFF FAIL fails CI.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (models, OSDI, standard
  cells).
- Icarus Verilog (the decoder's benches), Yosys, OpenROAD and OpenSTA with the stock
  OpenROAD flow under `$FLOW_HOME` (the decoder's flow).
- Python 3 with numpy (the measurement code and the model in `rsb/`), pytest (their tests)
  and matplotlib (the datasheet's plots): `pip install -r requirements.txt`.

## Use

- `make sim`: the main bench (whole circuit with its decoder, power-up, enable, codes 0 to 3
  with a 10 MHz tone) at tt.
- `make test`: what CI runs (`.ci/run` installs the Python packages and calls it): the
  measurement code's and the model's tests, the core's GDS (`make gds`), the decoder's flow
  (`make flow`) and its netlist (`make ctrl-sp`), then `signoff run` on every configuration in
  signoff/ (rsb_core.toml: DRC, LVS, the core-alone row and the layout fault; rsb.toml: every
  row on the extracted core, the model bench, the decoder's Icarus and flow benches, the
  rebuilt decoder netlist, and three planted faults: the code bits crossed in the decoder's
  netlist, s1's enable term missing in the RTL, the bus paths' Rb a decade short in
  rsb_input), then the pending list. It fails if any run fails. About 17 minutes on 8 cores.
- `make gds`: build/gds/rsb_core.gds from layout/rsb_core.py (KLayout and the kit's PCells);
  prints the placement and the centroid table, and stops if the halves' centroids differ.
  `make layout-png` redraws doc/rsb_core_layout.png from it.
- `make crossings` and `make mismatch` (review, outside CI, each about 20 to 30 and 4 minutes
  on three cores): ac, thd, loop and startup at the lock's corners and the specification's
  crossings, written to doc/crossings.md; cmrr with 300 fixed-seed samples at
  MISMATCH_CORNER (ss_cold), written to doc/mismatch.md. Both use the drawn core once `make gds` has run.
- `make bench B=ac C=ss_cold`: one bench at one corner while designing.
- `make ctrl`, `make flow`, `make ctrl-sp`: the decoder's Icarus benches; its flow into
  build/flow; ip/rsb_ctrl.sp regenerated from the routed netlist into build/ctrl/rsb_ctrl.sp.
- `make plots RUN=build/signoff/rsb RUN_LABEL="CI run of <commit>"`: the datasheet's PNGs,
  its electrical table and its plots' captions (doc/datasheet.md), from one run folder.
- `make linearity` (outside CI): the model's THD over output amplitude and frequency, written
  to doc/linearity.md.
- Review runs of the design review's findings (outside CI): `signoff sim review/review.toml
  switch_ron --corner ss_cold` (also seg_pole, rppd_noise); results in doc/design_review.rst.

## Layout of the project

- `ip/`: one block a file, hand-written SPICE with the reasons for the sizes beside the
  devices; `rsb_top.sp` wires them and is `.include`d by the benches.
- `benches/`: plain ngspice decks, one a bench (ac, cmrr, lind, lstep, loop, thd, noise,
  power, startup, main); each AC and noise run checks its operating point first.
- `rsb/`: the measurement code the decks' post scripts call (`python3 -m rsb.post BENCH`):
  band edges, THD over whole periods, the step fit, settling, noise density, worst-of; and
  the model, rsb/model.py: the circuit's equations with parameters from port runs of the
  blocks, run as the command bench `python3 -m rsb.model bench` (its docstring gives the
  equations; `python3 -m rsb.model params DIR` reprints a run's figures).
- `tests/`: pytest tests with known answers; `tests/cases/` the inputs the project writes
  (with their generator deck).
- `signoff/`: `rsb.limits.toml` (a byte-equal copy of the locked limits), `rsb.toml` (the
  configuration: blocks, benches, the project's own rows), `pending`.
- `layout/`: rsb_core.py (the core's layout script) and plot_png.py (the layout picture).
- `rtl/`: the decoder's SystemVerilog; `tb/`: its Icarus bench and the gate-level view's
  writer; `flow/`: the decoder's flow script, ORFS configuration, SDC, timing and antenna
  scripts, and the generator of ip/rsb_ctrl.sp.
- `tests/faults/`: the planted faults' patches, each applied by signoff to a copy.
- `review/`: decks of one-off review runs, the crossings configuration (generated by
  review/crossings.py from signoff/rsb.toml), the mismatch runner and the linearity record's
  script. `doc/`: the datasheet and its generators (plots.py, datasheet_table.py), review
  table, failure notes, crossings, mismatch and linearity records (generated), the layout
  picture and the datasheet's plots.

## Changes to the plan

- Device lengths: top units 3.76/0.25 um, bottom units 5.5/0.5 um (the plan had minimum
  length), and about 410 uA a half instead of 300 uA (1.21 mW at tt, whole run). A rail droop moves only
  the rail-sense line, and under that single-line drive the first cut's 0.13 um stack gave
  -33.5 dBc; the longer devices give -41.7 dBc at the worst corner (whole run, extracted core;
  doc/failures.md F2).
- The replica is 1/6 of a half (1 top unit, 3 bottom devices of 22/18 unit width), not 1/4: a
  half has 6 top and 22 bottom units, and 1/6 keeps the top unit whole.
- The bottom device has 22 units (base 4, seg1 6, seg2 12) and the bottom coupling capacitors
  are 12.2 pF, not 18 units and 4.5 pF: the code-dependent bus load needed both (design review
  R3, doc/failures.md F1).
- vref is not the reference alone: the Vgs difference of two NMOS at 8:1 density (0.12 V at
  0 C, 0.16 V at 105 C, no supply or resistor dependence) on a 0.16 V level that is half a
  supply tap and half the reference through rppd. In this core the bottoms' headroom is
  shortest hot and fast at a low supply with bcs resistors, not at the wcs corners
  (doc/failures.md F9, F10).
- The bottom paths' Rg is 25 ohm, not 100 ohm: the bus is a common-source gate with no
  follower's negative resistance, and a smaller Rg raises the code-3 bus pole (F11).
- rsb_ota and rsb_bias take pdb from the decoder as well as pd (one decoder makes both levels).
- The thd bench also drives the whole EMF on inp with inn quiet (a rail droop moves one line);
  thd_dbc is the worse of the two drives (doc/design_review.rst S1).
- The decoder is no longer six hand-placed cells: ip/rsb_ctrl.sp is generated from the
  stock flow's routed netlist of rtl/rsb_ctrl.sv (14 cells with the flow's port buffers and
  buf_2 drivers on s2, s2b), so that the transistor benches simulate the gates that the flow
  routes and times.
