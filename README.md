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
  inn ─┬─ Cc 2.0p ─┬─ Rg 200 ── gtb ─┤   replica (1/4 of a half): top vbt, bottom vbb ─ vrep
       │           └─ Rb 150k ─ vbt  │                         └── top B ─ outn ──┤ 1 pF
       └─ Cc 12p ──┬─ Rg 25 ─── gba ─┘                              bottom B ← gbb
                   └─ Rb 25k ── vbb
      rsb_input (a)                    segment gates ← bus (s=1) or ← vbb (sb=1), transmission gates

  vref 0.29-0.33 V ─(+)┐
  vrep ────────────(−)─┤ rsb_ota (c): PMOS pair folded into NMOS diodes, PMOS-mirror stage, PMOS CS output, Miller ─ vbt
  iref 50 uA ─ rsb_bias (d): vbb (decoupled), vref (a pnp's Vbe and a PTAT term, in resistor ratios), vbn, vbp; pd/pdb divert and clamp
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

Every figure below is from one run of `.ci/run` (`make test`) on a clean clone of commit 3b87ef8
with an empty HOME, 2026-12-26 06:58-07:08 UTC, on 8 cores: 9 min 33 s of wall time and
55.6 min of user plus system time (`time .ci/run`), with nothing else running. Each figure is the
worst over the five locked corners (tt; ss at 1.08 V, 0 and 105 C, wcs passives; ff at 1.32 V, 0
and 105 C, bcs passives). In that run the gain core rsb_core is extracted from its drawn layout
(Magic, devices and wiring capacitance) and rsb_input, rsb_bias, rsb_ota and rsb_ctrl are
simulated from their SPICE netlists with estimated wire loads. signoff's own table labels such a
run "on the schematic", its word for a run in which not every block is extracted. The datasheet,
doc/datasheet.md, gives the least, typical and greatest figure of every row.

| row | limit | worst (where) | typical | status |
|---|---|---|---|---|
| gain, code 0 | -0.8 to 0.8 dB | 0.19 dB (ff_cold) | 0.11 dB | met |
| gain, code 1 (2.50 dB) | 1.7 to 3.3 dB | 2.32 dB (ss_hot) | 2.58 dB | met |
| gain, code 2 (4.44 dB) | 3.6 to 5.2 dB | 4.15 dB (ss_hot) | 4.44 dB | met |
| gain, code 3 (6.02 dB) | 5.2 to 6.8 dB | 5.60 dB (ff_hot) | 5.91 dB | met |
| bandwidth, code 3 | >= 350 MHz | 524.0 MHz (ss_hot) | 605.5 MHz | met |
| bandwidth, code 3, stretch | >= 500 MHz | 524.0 MHz (ss_hot) | 605.5 MHz | met |
| high-pass corner, worst code | <= 1000 kHz | 637.3 kHz (ff_cold) | 516.5 kHz | met |
| CMRR at 10 MHz, code 3, 30 samples a corner (stretch 40 dB) | >= 34 dB | 52.1 dB (ss_hot, sample 26) | 63.2 dB (median at tt) | met, stretch met |
| peaking with 10 nH | <= 2 dB | 0.012 dB (ff_cold) | 0.007 dB | met |
| ringing with 10 nH by 20 ns | <= 1 % | 0.0075 % (ss_cold) | 0.0065 % | met |
| replica-loop phase margin | >= 55 deg | 76.6 deg (ff_hot) | 79.4 deg | met |
| THD at 10 MHz, 0.4 Vppd, code 3, worse of the two drives | <= -40 dBc | -43.86 dBc (ss_cold, single-line) | -44.93 dBc (balanced -58.4) | met |
| THD, single-line drive (project row) | <= -40 dBc | -43.86 dBc (ss_cold) | -44.93 dBc | met |
| THD, single-line, 30 samples at ss_cold (project row) | <= -40 dBc | -43.23 dBc (sample 20) | | met |
| THD, single-line, 30 samples at ff_cold (project row) | <= -40 dBc | -43.85 dBc (sample 14) | | met |
| THD, both rows, ff, 105 C, 1.08 V, bcs (project rows) | <= -40 dBc | -45.23 dBc | | met |
| input-referred noise at 10 MHz | <= 12 nV/rtHz | | 2.96 nV/rtHz | met |
| supply power | <= 2 mW | | 1.45 mW | met |
| main, whole circuit with its logic, worst gain error | <= 0.8 dB | 0.43 dB (ff_hot) | 0.11 dB | met |
| start-up, later of supply ramp and enable | <= 20 us | 4.01 us (ss_cold) | 3.45 us | met |
| output common mode | 0.25 to 0.35 V | 0.293 / 0.325 V (ss_cold / ff_hot) | 0.303 V | met |
| output common mode, 30 samples a corner (project row) | 0.25 to 0.35 V | 0.2837 / 0.3317 V (ss_cold / ff_hot) | 0.3026 V (median at tt) | met |
| output common mode, ff, 105 C, 1.08 V, bcs (project row) | 0.25 to 0.35 V | 0.323 V | | met |
| iref fed from a 1:1 PMOS mirror: current delivered (project row) | 49 to 51 uA | 49.97 / 50.27 uA | 50.12 uA | met |
| output common mode with that feed (project row) | 0.25 to 0.35 V | 0.293 / 0.325 V | 0.303 V | met |
| core alone (signoff/rsb_core.toml), code-3 bandwidth | >= 350 MHz | 505.0 MHz (ss_hot) | 593.0 MHz | met (ideal bias) |
| model bandwidth against transistors | <= 10 % | 1.21 % (ss_cold) | 0.17 % | met (model) |
| model's own high-pass corner (project row) | <= 1000 kHz | 639.2 kHz (ff_cold) | 518.4 kHz | met (model) |
| decoder bench failures, unknown outputs | 0 / 0 | 0 / 0 | | met (Icarus) |
| decoder setup slack, hold slack, routing violations | >= 0 / >= 0 / 0 | 0.884 / 0.261 ns / 0 | | met (stock OpenROAD flow) |

Untrimmed output offset, from the same run's cmrr samples: sigma 2.14 to 2.18 mV over the
corners, largest 4.35 mV. The iref pin sits at 0.40 to 0.48 V. The rows not met and the parts
not built yet are listed in `signoff/pending` with their reasons; the design review's findings
are in doc/design_review.rst and design failures with their causes and fixes in
doc/failures.md.

Outside CI, on the same circuit: the crossings (doc/crossings.md, `make crossings`, the five
locked corners and 18 crossings of process, passives, supply and temperature) meet every row
and the stretch rows, with worst THD -43.61 dBc (ss, 0 C, 1.32 V, wcs), the nominal output
common mode within 0.293-0.297 V at 0 C and 0.320-0.325 V at 105 C, and the code-3 bandwidth
at least 524.0 MHz. The mismatch records (doc/mismatch.md, `make mismatch`, 2026-12-26 06:55 UTC)
give a worst CMRR of 50.3 dB over 300 samples at ss_cold and, over 30 samples at every cold
crossing and at ss and ff, 105 C, 1.08 V, bcs, no sample outside a limit: single-line THD is
-42.91 dBc at worst (ss, 0 C, 1.32 V, wcs) and the output common mode spans 0.2837 V (ss_cold) to
0.3303 V (ff, 105 C, 1.08 V, bcs).

## Layout

![rsb_core layout](doc/rsb_core_layout.png)

The gain core and its replica (rsb_core) are drawn by layout/rsb_core.py from the kit's
PCells (sg13_lv_nmos, sg13_lv_pmos, ptap1, ntap1), four rows of unit devices on a 2.5 um
pitch: the top units of both halves in one row, the bottom units in three, each row a
palindrome of interleaved half-A and half-B units with dummies at its ends. The replica's
3 top fingers sit in the top row and its 11 bottom fingers are spread 2, 7 and 2 over the
bottom rows, so its centroids fall on the halves'. The gain-code switches are placed below,
their PMOS in one n-well on vbb. The script prints each matched group's centroid for both
halves and stops if they differ by more than one pitch (doc/design_review.rst P2). DRC (the
kit's KLayout deck) and LVS are run by signoff/rsb_core.toml. doc/rsb_core_layout.png is drawn
from the built GDS by layout/plot_png.py (`make layout-png`).

Every `make gds` also runs layout/rules.py on the built GDS, the project's own measurement of
two of the kit's rules. It prints the largest distance from N+ outside an n-well to a
substrate tie (LU.b, at most 20 um) and the least space beside each class of wide line
(Metal1 wider than 0.3 um: 0.22 um; Metal2 to Metal5 wider than 0.39 um: 0.24 um; 0.6 um where
width and run pass 10 um; TopMetal2 wider than 5 um over 50 um: 5 um), and stops on a negative
margin or a layout it cannot measure. Its tests (tests/test_rules.py) build small layouts on
both sides of each limit. The kit's deck does not flag the space between two wide lines
(doc/failures.md F22), which this script does. On the drawn core (`make gds`):

| rule | least margin | figure |
|---|---|---|
| LU.b, N+ to the nearest substrate tie | +9.85 um | 10.15 um |
| Metal1, beside lines wider than 0.3 um | +0.32 um | 0.54 um |
| Metal2, beside lines wider than 0.39 um | +0.01 um | 0.25 um (between two 0.75 um straps in the switch block) |
| Metal3, beside lines wider than 0.39 um | +0.26 um | 0.50 um |
| Metal4, Metal5, the 10 um classes, TopMetal2 | none drawn | |

Not checked: antenna and density rules (signoff runs neither on this block) and current
density in the output straps; no electromigration run was made.

- Area of the drawn core: 50.84 x 60.55 um, 3078 um2 (`make gds`).
- Estimate for the whole IP, not drawn: the MIM capacitors dominate: rsb_input's four
  coupling capacitors (2 x 36.5 um square, 2 x 90 um square: 18,900 um2), rsb_bias's
  decoupling (45 um square on vbb, 26 um square on vref: 2,700 um2) and the OTA's Miller
  capacitor (45 um square: 2,000 um2). The long, wide bias and OTA devices that set the output
  common mode under mismatch hold about 10,000 um2 of gate (3,600 um2 of it the reference's
  PTAT pair), and the reference's rppd are 735 um long. With rsb_input's resistors (the top
  paths' Rb are 295 um long) the IP comes to about 50,000 um2 with spacing, i.e. about
  0.05 mm2. This is an estimate from the netlists' sizes, not a drawing.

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
- KLayout with the kit's PCells (the core's layout script), and its Python module for
  python3 (layout/rules.py), Magic and Netgen (signoff's extraction and LVS).
- Python 3 with numpy (the measurement code and the model in `rsb/`), pytest (their tests)
  and matplotlib (the datasheet's plots), installed by `make setup` from requirements.txt.

## Use

The benches run only through `signoff sim`, which supplies the kit's libraries, the corner's
supply and temperature, and the blocks' netlists (the drawn core's from its extraction). Every
target that simulates first installs the Python packages (`make setup`) and builds the core's
GDS (`make gds`), so both README commands work on a fresh clone.

| command | what it does |
|---|---|
| `make sim` | the main bench (whole circuit with its decoder, power-up, enable, codes 0 to 3 with a 10 MHz tone) at tt |
| `make test` | what CI runs (`.ci/run` calls it): the Python tests, the core's GDS with its rule measurement, the decoder's flow and netlist, then `signoff run` on every configuration in signoff/ and the pending list; fails if any run fails |
| `make bench B=ac C=ss_cold` | one bench at one corner while designing |
| `make gds` | build/gds/rsb_core.gds from layout/rsb_core.py, its centroid table, then layout/rules.py on it |
| `make layout-png` | doc/rsb_core_layout.png from the built GDS |
| `make crossings JOBS=6` | thd, ac, loop, startup, cmrr and iref at the lock's five corners and the 18 crossings of review/crossings.toml, one run a core; writes doc/crossings.md |
| `make mismatch` | cmrr with 300 fixed-seed samples at ss_cold, and the output common mode and single-line THD (thd_se) with 30 samples at the 14 crossings of review/mismatch.py (every cold one, and ss and ff at 105 C, 1.08 V, bcs); writes doc/mismatch.md, every sample outside a limit listed with its seed |
| `make mismatch N=2 CROSSING_N=2 MISMATCH_CROSSINGS="ss_cold ff_cold" MISMATCH_JOBS=2` | a trial of the same runner, written to build/mismatch/mismatch.md |
| `make linearity` | the model's THD over output amplitude and frequency; writes doc/linearity.md |
| `make thd-check JOBS=2` | the thd deck of 04ec2b4 beside thd and thd_se at tt, ss_cold and ff_cold; writes review/thd_check.toml, which doc/linearity.md shows |
| `make ctrl`, `make flow`, `make ctrl-sp` | the decoder's Icarus benches; its flow into build/flow; ip/rsb_ctrl.sp regenerated from the routed netlist |
| `make plots RUN=build/signoff/rsb RUN_LABEL="CI run of <commit>"` | the datasheet's PNGs, electrical table and captions from one run folder |
| `signoff sim review/review.toml switch_ron --corner ss_cold` | one-off review runs (also seg_pole, rppd_noise, thd_hf) |

## Layout of the project

- `ip/`: one block a file, hand-written SPICE with the reasons for the sizes beside the
  devices; `rsb_top.sp` wires them and is `.include`d by the benches.
- `benches/`: plain ngspice decks, one a bench (ac, cmrr, iref, lind, lstep, loop, thd, thd_se,
  noise, power, startup, main, and core_bw for the core alone); each checks its operating point
  first. thd.sp includes thd_se.sp, the single-line drive, and adds the balanced one.
- `rsb/`: the measurement code the decks' post scripts call (`python3 -m rsb.post BENCH`):
  band edges, THD over whole periods, the step fit, settling, noise density, worst-of; and
  the model, rsb/model.py: the circuit's equations with parameters from port runs of the
  blocks, run as the command bench `python3 -m rsb.model bench` (its docstring gives the
  equations; `python3 -m rsb.model params DIR` reprints a run's figures), and its high-pass
  corner alone as `python3 -m rsb.model highpass` (bench model_hp).
- `tests/`: pytest tests with known answers; `tests/cases/` the inputs the project writes
  (with their generator deck).
- `signoff/`: `rsb.limits.toml` (a byte-equal copy of the locked limits), `rsb.toml` (the
  configuration: blocks, benches, the project's own rows), `pending`.
- `layout/`: rsb_core.py (the core's layout script), rules.py (the project's measurement of LU.b
  and the wide-metal spacing) and plot_png.py (the layout picture).
- `rtl/`: the decoder's SystemVerilog; `tb/`: its Icarus bench and the gate-level view's
  writer; `flow/`: the decoder's flow script, ORFS configuration, SDC, timing and antenna
  scripts, and the generator of ip/rsb_ctrl.sp.
- `tests/faults/`: the planted faults' patches, each applied by signoff to a copy.
- `review/`: decks of one-off review runs, the crossings configuration (generated by
  review/crossings.py from signoff/rsb.toml), the mismatch runner, the linearity record's
  script, and thd_check.py with its record, the thd bench against its earlier transient.
  `doc/`: the datasheet and its generators (plots.py, datasheet_table.py), design review
  table, failure notes, crossings, mismatch and linearity records (generated), the layout
  picture and the datasheet's plots.

## Changes to the plan

- Device lengths: top units 3.76/0.25 um, bottom units 5.5/0.5 um (the plan had minimum
  length). A rail droop moves only the rail-sense line, and under that single-line drive the
  first cut's 0.13 um stack gave -33.5 dBc (doc/failures.md F2).
- About 490 uA a half (22 uA a bottom unit) instead of 300 uA. At 0 C the common-source half's
  bottom units swing their current by more than their bias, and at 410 uA every cold corner sat
  within about 1 dB of the THD limit; 1.2 times the current gains 2.3 dB at ss_cold and raises
  the code-3 bandwidth at ss_hot from 488 to 524 MHz (F27).
- The replica is a quarter of a half built from the halves' own fingers (3 top fingers of
  1.88 um and 11 bottom fingers of 2.75 um, each its own instance), so its current density is
  the halves' (doc/failures.md F21).
- The bottom device has 22 units (base 4, seg1 6, seg2 12) and the bottom coupling capacitors
  are 12.2 pF, not 18 units and 4.5 pF: the code-dependent bus load needed both (design review
  R3, doc/failures.md F1).
- vref = R3/(R1+R3) (Vbe + 2 (R1/R2) dVsg): a share of a pnpMPA's Vbe, which falls with
  temperature, and the Vsg difference of two PMOS in weak inversion at densities 8:1 (a
  self-biased loop with its own start-up), which rises with it. Both terms are scaled by ratios of
  rppd, so the sheet resistance cancels, and vref moves 1.1 mV over the supply at tt. The output
  common mode is 0.293-0.297 V at 0 C and 0.320-0.325 V at 105 C over the crossings: the fast cold
  corners want it no lower, and the hot bottoms want the rise for their headroom (F26). R3's
  length sets the level (1% raises it 2.4 mV) and R2's the slope. vref and the OTA add 1.1 mV of
  sigma to the output common mode, against the replica's own 3.6 mV; a half-scale replica was
  tried and not kept (F28).
- The iref pin is an NMOS self-cascode diode at 0.40-0.48 V, so a PMOS mirror at the lowest
  supply can feed it (F24).
- The bottom paths' Rg is 25 ohm, not 100 ohm: the bus is a common-source gate with no
  follower's negative resistance, and a smaller Rg raises the code-3 bus pole (F11).
- rsb_ota and rsb_bias take pdb from the decoder as well as pd (one decoder makes both levels).
- The thd bench also drives the whole EMF on inp with inn quiet (a rail droop moves one line);
  thd_dbc is the worse of the two drives (doc/design_review.rst S1). The rows with samples run
  that drive alone, bench thd_se.
- The decoder is no longer six hand-placed cells: ip/rsb_ctrl.sp is generated from the
  stock flow's routed netlist of rtl/rsb_ctrl.sv (14 cells with the flow's port buffers and
  buf_2 drivers on s2, s2b), so that the transistor benches simulate the gates that the flow
  routes and times.
