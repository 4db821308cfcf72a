# rowsensebuffer

A wideband programmable-gain input buffer on IHP SG13G2 (sg13_lv devices, one supply of 1.08
to 1.32 V, 0 to 105 C). It takes the AC-coupled remote-sense pair of an AI accelerator's core
rail from a 100 ohm differential source and drives the droop monitor's ADC, 1 pF per side, at
a gain of 0, 2.5, 4.4 or 6.0 dB set by a 2-bit code, with 350 MHz or more at code 3 and within
2 mW. It watches two such rails, one at a time: each rail has its own sense pair and coupling
network, and the static pin sel picks the rail that reaches the gain core.

The gain stage is the complementary stacked-NMOS stage (Horiki and Fukuda, "Simulation study
of analog input buffer characteristics for low-voltage operation in CMOS integrated circuits",
section 2.2). A source follower would be below unity, would pass ground bounce and would form
a Colpitts oscillator with the package inductance at its gate. In each half two stacked NMOS
carry one current. One input drives the top gate as a follower and the other drives the
bottom gate as a common-source stage, so a half gives

    A = (gm1 + k*gm2) / (gm1 + gmb1 + gds)

The bottom device is a base segment worth gmb1 + gds plus segments of G/3 and 2G/3
(G = gm1 + gmb1 + gds), so code c gives A = 1 + c/3. Two halves with crossed inputs make a
pseudo-differential buffer, and ground bounce reaches both outputs alike for the ADC to reject.
The datasheet is doc/datasheet.md.

## Block diagram

```
  inp0 ─┬─ Cc 4.5p ─┬─ Rg 200 ── gta0 ─┐
        │           └─ Rb 150k ─ vbt   │
        └─ Cc 17.5p ┬───────────── gbb0 ┤
                    └─ Rb 39k ── vbb   │    rsb_mux: per core gate a 2:1 selector
  inn0 ─ (as inp0) ─ gtb0, gba0 ───────┤    top: 7.5 um PMOS + 0.5 um NMOS      gta ─┐
      rsb_input, rail 0 (a)            ├──  bus: 180 um NMOS + 4 um PMOS ──────  gtb ─┤ rsb_core (b)
  inp1 inn1 ─ rsb_input, rail 1 (a) ───┘    m0 m0b m1 m1b from rsb_ctrl          gba ─┤ halves A, B ─ outp, outn ─┤ 1 pF a side
    ─ gta1 gtb1 gba1 gbb1                                                        gbb ─┘ replica ─ vrep

  half A: top follower on gta, bottom on gba (base 4, seg1 6, seg2 12 units); half B: gtb, gbb
  segment gates ← bus (s=1) or ← vbb (sb=1), transmission gates

  vref 0.29-0.33 V ─(+)┐
  vrep ────────────(−)─┤ rsb_ota (c): PMOS pair folded into NMOS diodes, PMOS-mirror stage, PMOS CS output, Miller ─ vbt
  iref 50 uA ─ rsb_bias (d): vbb (decoupled), vref (a pnp's Vbe and a PTAT term, in resistor ratios), vbn, vbp; pd/pdb divert and clamp
  en g1 g0 sel ─ rsb_ctrl (kit standard cells): s1 s1b s2 s2b pd pdb m0 m0b m1 m1b       vdd, vss: one supply
```

| block | file | ports |
|---|---|---|
| rsb_input (a), one a rail | ip/rsb_input.sp | inp inn vbt vbb gta gtb gba gbb vss |
| rsb_mux | ip/rsb_mux.sp | gta0 gtb0 gba0 gbb0 gta1 gtb1 gba1 gbb1 m0 m0b m1 m1b gta gtb gba gbb vbb vdd vss |
| rsb_core (b) | ip/rsb_core.sp | gta gtb gba gbb vbt vbb s1 s1b s2 s2b outp outn vrep vdd vss |
| rsb_ota (c) | ip/rsb_ota.sp | vinp vinn out vbp vbn pd pdb vdd vss |
| rsb_bias (d) | ip/rsb_bias.sp | iref pd pdb vbb vbn vbp vref vdd vss |
| rsb_ctrl (logic) | rtl/rsb_ctrl.sv; ip/rsb_ctrl.sp generated from the routed netlist | en g1 g0 sel s1 s1b s2 s2b pd pdb m0 m0b m1 m1b vdd vss |
| rsb_top (wiring, no device) | ip/rsb_top.sp | inp0 inn0 inp1 inn1 outp outn iref en g1 g0 sel vdd vss |

## Pins

| pin | type | function |
|---|---|---|
| inp0, inp1 | analog in | rail-sense line of rail 0 and rail 1, DC blocked inside (0.55 to 0.9 V) |
| inn0, inn1 | analog in | ground-sense line of rail 0 and rail 1, DC blocked inside (0 V) |
| outp, outn | analog out | differential output for the ADC's 1 pF per side, common mode 0.30 V |
| iref | bias in | 50 uA from vdd into the pin, a diode at 0.40 to 0.48 V |
| en | digital in | high enables, low powers down (static CMOS from vdd) |
| g1, g0 | digital in | gain code 0 to 3 (static CMOS from vdd) |
| sel | digital in | low selects rail 0, high rail 1; rail 0 while en is low (static CMOS from vdd) |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | ground and substrate |

Every bench drives rail 0 with rail 1 idle behind its own 50 ohm a side at 0.55 V and 0 V. The
ac and cmrr benches take `.param rail`, and the rail-1 rows run them with rail = 1 (rail 1 driven
and selected, rail 0 idle at 0.75 V and 0 V).

## Results

CI run of 2f08a07 (`.ci/run` on a clean clone with an empty HOME, 8 cores): 13 min 43 s of wall
time and 82.7 min of user plus system time, within CI's budget of 25 minutes on 8 cores and
2.5 hours of user plus system time. Each figure is the worst over the five locked
corners (tt at 1.2 V and 27 C; ss at 1.08 V, 0 and 105 C, wcs passives; ff at 1.32 V, 0 and
105 C, bcs passives), with rsb_core extracted from its layout and the other blocks simulated
from their netlists with estimated wire loads.

| row | limit | worst (where) | typical | status |
|---|---|---|---|---|
| gain, code 0 | -0.8 to 0.8 dB | 0.23 dB (ff_cold) | 0.14 dB | met |
| gain, code 1 (2.50 dB) | 1.7 to 3.3 dB | 2.31 dB (ss_hot) | 2.57 dB | met |
| gain, code 2 (4.44 dB) | 3.6 to 5.2 dB | 4.14 dB (ss_hot) | 4.43 dB | met |
| gain, code 3 (6.02 dB) | 5.2 to 6.8 dB | 5.60 dB (ff_hot) | 5.91 dB | met |
| bandwidth, code 3 | >= 350 MHz | 511.5 MHz (ss_hot) | 589.0 MHz | met |
| bandwidth, code 3, stretch | >= 500 MHz | 511.5 MHz (ss_hot) | 589.0 MHz | met |
| high-pass corner, worst code | <= 1000 kHz | 282.6 kHz (ff_cold) | 228.6 kHz | met |
| CMRR at 10 MHz, code 3, 30 samples a corner (stretch 40 dB) | >= 34 dB | 56.1 dB (ff_hot, sample 3) | 65.4 dB (median at tt) | met, stretch met |
| peaking with 10 nH | <= 2 dB | 0.0022 dB (ff_cold) | 0.0009 dB | met |
| ringing with 10 nH by 20 ns | <= 1 % | 0.010 % (ff_cold) | 0.0056 % | met |
| replica-loop phase margin | >= 55 deg | 77.2 deg (ff_hot) | 79.7 deg | met |
| THD at 10 MHz, 0.4 Vppd, code 3, worse of the two drives | <= -40 dBc | -43.97 dBc (ss_cold, single-line) | -44.93 dBc | met |
| THD, single-line drive (project row) | <= -40 dBc | -43.97 dBc (ss_cold) | -44.93 dBc | met |
| THD, single-line, 30 samples at ss_cold (project row) | <= -40 dBc | -43.37 dBc (sample 21) | | met |
| THD, single-line, 30 samples at ff_cold (project row) | <= -40 dBc | -43.99 dBc (sample 29) | | met |
| THD, both rows, ff, 105 C, 1.08 V, bcs (project rows) | <= -40 dBc | -45.52 dBc | | met |
| input-referred noise at 10 MHz | <= 12 nV/rtHz | | 3.42 nV/rtHz | met |
| supply power | <= 2 mW | | 1.45 mW | met |
| main, whole circuit with its logic, worst gain error | <= 0.8 dB | 0.43 dB (ff_hot) | 0.14 dB | met |
| start-up, later of supply ramp and enable | <= 20 us | 5.75 us (ss_hot) | 4.62 us | met |
| output common mode | 0.25 to 0.35 V | 0.293 / 0.324 V (ss_cold / ff_hot) | 0.303 V | met |
| output common mode, 30 samples a corner (project row) | 0.25 to 0.35 V | 0.2852 / 0.3308 V (ss_cold / ff_hot) | 0.3026 V (median at tt) | met |
| output common mode, ff, 105 C, 1.08 V, bcs (project row) | 0.25 to 0.35 V | 0.323 V | | met |
| iref fed from a 1:1 PMOS mirror: current delivered (project row) | 49 to 51 uA | 49.97 / 50.27 uA | 50.12 uA | met |
| output common mode with that feed (project row) | 0.25 to 0.35 V | 0.293 / 0.324 V | 0.303 V | met |
| rail 1: gain per code (project rows, limits as rail 0's) | as codes 0 to 3 | rail 0's figures at every corner | | met |
| rail 1: bandwidth, code 3 (project row) | >= 350 MHz | 511.5 MHz (ss_hot) | 589.0 MHz | met |
| rail 1: CMRR at 10 MHz, code 3, 30 samples a corner (project row) | >= 34 dB | 55.9 dB (ff_cold, sample 22) | 65.0 dB (median at tt) | met |
| crosstalk from the unselected rail at 100 MHz, code 3 (project row) | <= -50 dB | -126.6 dB (ff_hot) | -135.5 dB | met |
| rail change, difference from the incoming rail's own run from 1 us on (project row) | <= 4 mV | 2.17 mV (ss_cold) | 1.86 mV | met |
| core alone (signoff/rsb_core.toml), code-3 bandwidth | >= 350 MHz | 551.4 MHz (ss_hot) | 651.4 MHz | met (ideal bias) |
| model bandwidth against transistors | <= 10 % | 4.76 % (ff_cold) | 4.47 % | met (model) |
| model's own high-pass corner (project row) | <= 1000 kHz | 282.6 kHz (ff_cold) | 228.8 kHz | met (model) |
| decoder bench failures, unknown outputs | 0 / 0 | 0 / 0 | | met (Icarus) |
| decoder setup slack, hold slack, routing violations | >= 0 / >= 0 / 0 | 0.800 / 0.288 ns / 0 | | met (stock OpenROAD flow) |

The rail-1 rows run the ac and cmrr benches with rail 1 driven and selected. Its gains and
bandwidth equal rail 0's at every corner, because the two networks and their selectors are
identical in the netlists; its CMRR samples are other mismatch draws. The crosstalk figure is
that of matched halves, where the unselected rail's two lines cancel. The rows not met and the
parts not built yet are listed in `signoff/pending`. The crossings of
process, passives, supply and temperature (`make crossings`, doc/crossings.md) and the mismatch
records at 14 crossings (`make mismatch`, doc/mismatch.md) are kept outside CI. The design
review's findings are in doc/design_review.rst and the design failures in doc/failures.md.

## Layout

![rsb_core layout](doc/rsb_core_layout.png)

layout/rsb_core.py draws the gain core and its replica from the kit's PCells as four rows of
unit devices on a 2.5 um pitch. The top units of both halves share one row and the bottom units
fill three, each row a palindrome of interleaved half-A and half-B units with dummies at its
ends. The replica's 3 top fingers sit in the top row and its 11 bottom fingers are spread 2, 7
and 2 over the bottom rows, so its centroids fall on the halves'. The gain-code switches are
placed below, their PMOS in one n-well on vbb. The script stops if a matched group's centroids
differ by more than one pitch. The core is 50.84 x 60.55 um (3078 um2). The other blocks are
not drawn. From their netlists' sizes (devices, resistors and capacitors, 78,700 um2, and a
third more for spacing) the whole IP comes to about 105,000 um2 with spacing (0.1 mm2), most of
it MIM capacitors: the two rails' input networks, 29,400 um2 each (two 4.5 pF and two 17.5 pF
coupling capacitors), the bias block's decoupling (2,700 um2) and the OTA's Miller capacitor
(2,000 um2). The second rail's network and the raised Cc (F31 to F34) add about 55,000 um2 to the
single-rail IP's 50,000.

DRC with the kit's KLayout deck and LVS are run by signoff/rsb_core.toml. Every `make gds`
also runs layout/rules.py, which measures two rules that the kit's deck leaves out or misses
(F22): the largest distance from N+ outside an n-well to a substrate tie (LU.b, 20 um) and the
least space beside each class of wide line. Antenna and density rules and current density are
not checked on this block.

| rule | least margin | figure |
|---|---|---|
| LU.b, N+ to the nearest substrate tie | +9.85 um | 10.15 um |
| Metal1, beside lines wider than 0.3 um | +0.32 um | 0.54 um |
| Metal2, beside lines wider than 0.39 um | +0.01 um | 0.25 um (between two 0.75 um straps in the switch block) |
| Metal3, beside lines wider than 0.39 um | +0.26 um | 0.50 um |
| Metal4, Metal5, the 10 um classes, TopMetal2 | none drawn | |

## Decoder

rtl/rsb_ctrl.sv decodes s1 = en & g0 and s2 = en & g1 with their complements, pd = !en,
pdb = en, and the rail select m1 = en & sel, m0 = !m1 with their complements, so a disabled
decoder keeps rail 0 selected whatever sel is. It is combinational on static pins. The kit's
stock OpenROAD flow routes it (`make flow`) at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners with a 5% derate, and the SDC holds every path from a pin to an output
to 2.0 ns. Its output loads come from the gate charge of the switches and selectors
(flow/gate_load.sh, which includes ip/rsb_mux.sp itself), and the flow stops before routing if
a load in the SDC is short of that charge plus 25 fF of wiring. The hold figure is trivial for
such a decoder. ip/rsb_ctrl.sp, which the transistor benches simulate, is generated from the
routed netlist by flow/rsb_ctrl_sp.py and must be byte-equal to its output. tb/ctrl.sh runs the
RTL and those cells against one 32-vector truth table in Icarus, with a reset test on unknown
code and sel pins while disabled.

## Commands

The benches run only through `signoff sim`, which supplies the kit's libraries, the corner's
supply and temperature, and the blocks' netlists (the drawn core's from its extraction).

| command | function |
|---|---|
| `make sim` | the main bench (whole circuit with its decoder, power-up, enable, codes 0 to 3 under a 10 MHz tone) at tt |
| `make test` | CI (`.ci/run` calls it): the Python tests, the core's GDS and rules, the decoder's flow and netlist, `signoff run` on every configuration in signoff/, the pending list |
| `make bench B=ac C=ss_cold` | one bench at one corner |
| `signoff sim signoff/rsb.toml ac --corner ss_hot --at rail=1` | the ac bench through rail 1 |
| `make gds`, `make layout-png` | build/gds/rsb_core.gds and its rule measurement; doc/rsb_core_layout.png |
| `make crossings JOBS=6` | thd, railsw, ac, loop, startup, cmrr, xtalk and iref at the five corners and the 18 crossings of review/crossings.toml, written to doc/crossings.md |
| `make mismatch` | cmrr with 300 samples at ss_cold, and the output common mode and single-line THD with 30 samples at 14 crossings, written to doc/mismatch.md |
| `make mismatch N=2 CROSSING_N=2 MISMATCH_CROSSINGS="ss_cold ff_cold" MISMATCH_JOBS=2` | a short trial of the same, written to build/mismatch/ |
| `make linearity` | the model's THD over amplitude and frequency against transistor runs, written to doc/linearity.md |
| `make thd-check JOBS=2` | the thd decks against their earlier long transient, written to review/thd_check.toml |
| `make ctrl`, `make flow`, `make ctrl-sp` | the decoder's Icarus bench, its flow, and ip/rsb_ctrl.sp from the routed netlist |
| `make datasheet JOBS=3` | the datasheet's benches that no row names (pin levels, iref sweep, input range, supply rejection with 30 samples, disabled state) at the five corners, written to doc/integrator.toml |
| `make plots RUN=build/signoff/rsb RUN_LABEL="CI run of <commit>"` | the datasheet's plots and tables from one run folder |
| `signoff sim review/review.toml switch_ron --corner ss_cold` | a review run (also seg_pole, rppd_noise, thd_hf) |

## Tools

| tool | use |
|---|---|
| `signoff` | the sign-off command (`signoff help`): runs the benches at the locked corners, with mismatch where a row has samples, and judges every figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list |
| ngspice 45, IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2` | transistor simulation, models, standard cells |
| KLayout and its Python module, Magic, Netgen | the core's layout and rules; signoff's extraction and LVS |
| Icarus Verilog, Yosys, OpenROAD with the flow under `$FLOW_HOME` | the decoder's bench and flow |
| Python 3 with numpy, pytest and matplotlib | measurement code, model, tests, plots (`make setup` installs them from requirements.txt) |

## Project layout

| folder | contents |
|---|---|
| ip/ | one block a file in SPICE; rsb_top.sp wires them and is included by the benches |
| benches/ | ngspice decks, one a bench, each checking its operating point first |
| rsb/ | measurement code of the benches' post scripts (`python3 -m rsb.post BENCH`); the model's equations (model.py), port runs (ports.py) and bench (`python3 -m rsb.bench`) |
| layout/ | the core's layout script, the rule measurement and the layout picture |
| rtl/, tb/, flow/ | the decoder's SystemVerilog, its Icarus bench, its flow and the generator of ip/rsb_ctrl.sp |
| signoff/ | rsb.limits.toml (the locked limits), rsb.toml and rsb_core.toml (the configurations), pending |
| tests/ | pytest tests with known answers; cases/ holds their inputs with the generator deck; faults/ the planted faults' patches |
| review/ | review decks and runners outside CI: crossings, mismatch, linearity, the thd check |
| doc/ | datasheet and its generators, design review, failures, the crossings, mismatch and linearity records, plots |

## Design notes

- The top units are 3.76/0.25 um and the bottom units 5.5/0.5 um. A rail droop moves only the
  rail-sense line, and under that single-line drive a 0.13 um stack gave -33.5 dBc (F2).
- Each half carries about 490 uA (22 uA a bottom unit). At 0 C the common-source half's bottom
  units swing their current by more than their bias, and 1.2 times the current gains 2.3 dB of
  single-line THD at ss_cold (F27).
- The replica is a quarter of a half built from the halves' own fingers, each its own instance,
  so that its current density is the halves' (F21, F28).
- The bottom device has 22 units (base 4, seg1 6, seg2 12), because the bus load grows with the
  code (F1). Its coupling capacitors are 17.5 pF, raised from 12.2 pF by the bus selectors' share
  of the divider (F34).
- The rails are switched at the core's gates, not at the pins. Each rail keeps its own network,
  so its coupling capacitors stay charged to its own DC level and its gate-side nodes sit at vbt
  and vbb whether it is selected or not. A selector at the pins would share one network and step
  its capacitors by the rails' DC difference (up to 0.35 V, a full-scale output step) at every
  change of rail. At the gates a change still moves the outgoing rail's instantaneous signal,
  held on the core-side capacitance, onto the incoming rail's Cc, and that share decays with
  Rb·Cc (bench railsw).
- The selectors are sized by their capacitance as much as by their Ron, because it joins the
  coupling dividers (F31 to F34). A top selector is a 7.5 um PMOS, whose Ron (about 0.5 kohm at
  tt) adds to the 200 ohm Rg, beside a 0.5 um NMOS that only passes the 0 V of power-down (the
  PMOS alone would leave the gates floating once vbt falls below its threshold). A bus selector
  is a 180 um NMOS, past which more width adds as much capacitance as it saves Ron at ss_cold,
  beside a 4 um PMOS in an n-well on vbb that barely conducts at the bus level. The top Cc is
  4.5 pF because it also shunts the top Rb's noise current at 10 MHz (F34).
- Both paths keep one time constant, Rb·Cc of about 680 ns (150 kohm with 4.5 pF, 39 kohm with
  17.5 pF), so a step leaves one droop (F35).
- vref = R3/(R1 + R3)*(Vbe + 2*R1/R2*dVsg), a share of a pnpMPA's Vbe and the Vsg difference of
  two weak-inversion PMOS at 8:1 density, both scaled by ratios of rppd so that the sheet
  resistance cancels. The output common mode rises from about 0.295 V at 0 C to 0.323 V at
  105 C, because the fast cold corners want it no lower and the hot bottoms want the headroom
  (F26). R3's length sets the level and R2's the slope.
- The iref pin is an NMOS self-cascode diode, so a PMOS mirror at the lowest supply can feed it
  (F24).
- The bottom paths have no Rg. The bus is a common-source gate with no follower's negative
  resistance, a smaller series resistance raises the code-3 bus pole (F11), and the bus
  selector's Ron now takes the place of the former 25 ohm (F31).
- The thd bench also drives the whole EMF on inp with inn quiet, and thd_dbc is the worse of the
  two drives. The rows with samples run that drive alone (bench thd_se).
- ip/rsb_ctrl.sp is generated from the routed netlist, so the transistor benches simulate the
  cells that the flow places, routes and times.
