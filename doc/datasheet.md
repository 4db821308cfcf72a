# rowsensebuffer datasheet

A wideband programmable-gain input buffer on IHP SG13G2 (sg13_lv devices). It takes the
AC-coupled remote-sense pair of an AI accelerator's core rail from a 100 ohm differential
source and drives the differential sampling input of the supply-droop monitor's ADC, 1 pF
per side: gain 0, 2.5, 4.4 or 6.0 dB by a 2-bit code, 350 MHz or more at code 3, within 2 mW
from one supply of 1.08 to 1.32 V, 0 to 105 C.

In place of a source follower (below unity, no rejection of ground bounce, a Colpitts
oscillator with package inductance at its gate) it uses a complementary stacked-NMOS stage
(Horiki and Fukuda, "Simulation study of analog input buffer characteristics for low-voltage
operation in CMOS integrated circuits", section 2.2). In each half two stacked NMOS carry one
current; one input drives the top gate as a follower, the other the bottom gate as a
common-source stage, so a half gives

    A = (gm1 + k*gm2) / (gm1 + gmb1 + gds)

The bottom device is a base segment worth gmb1 + gds (code 0: unity) plus segments of G/3
and 2G/3 (G = gm1 + gmb1 + gds): code c gives A = 1 + c/3. Two halves with crossed inputs make
a pseudo-differential buffer; ground bounce reaches both outputs alike and the ADC rejects
it, so the common-mode rejection rests on the matching of the halves.

Every figure on this page comes from a named run. The electrical table, the reported figures
and the plots' captions are generated from one run folder by `make plots` (doc/plots.py,
doc/datasheet_table.py), and each says whether it comes from the extracted layout, the
schematic or the model.

## Pins

From ip/rsb_top.sp (the wiring of the five blocks; the IP has no device of its own at its
pins and holds no ESD protection).

| pin | type | level | function |
|---|---|---|---|
| inp | analog in | DC blocked inside (the benches hold it at 0.75 V, the rail-sense line's level) | rail-sense line: through cap_cmim to half A's top gate (2.0 pF) and half B's bottom bus (12.2 pF) |
| inn | analog in | DC blocked inside (the benches hold it at 0 V, the ground-sense line's level) | ground-sense line: to half B's top gate and half A's bottom bus, as inp |
| outp, outn | analog out | common mode 0.30 V nominal, held by the replica loop (row: 0.25 to 0.35 V); 0.4 V peak-to-peak differential at code 3 for the THD row | differential output, outp - outn = A (inp - inn); load: the ADC's 1 pF per side |
| iref | bias in | 50 uA flowing from vdd into the pin, which is an NMOS self-cascode diode at 0.40 to 0.48 V (0.474 V at ss_cold; iref bench, `make crossings`, 21 corners, extracted core) | reference current; every bias of the IP scales from it. Fed from a 1:1 PMOS mirror at the corner's supply the pin receives 49.97 to 50.27 uA |
| en | digital in | static CMOS, vss or vdd | high: enabled; low: powered down |
| g1, g0 | digital in | static CMOS, vss or vdd | gain code (below) |
| vdd | supply | 1.08 to 1.32 V | the one supply |
| vss | ground | 0 V | ground and substrate |

The source is the sense pair's 100 ohm differential impedance, 50 ohm per side in the
benches; with 10 nH in series at each input (lumped, Q of 20) the peaking and ringing rows
hold. en, g1 and g0 are static pins driven by a register of the accelerator; the decoder
(kit standard cells) drives only the switch gates and the power-down devices.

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

| block | file | what it holds |
|---|---|---|
| rsb_input (a) | ip/rsb_input.sp | four cap_cmim coupling capacitors, four rppd bias resistors (Rb·Cc = 300 ns at tt), four rppd gate resistors |
| rsb_core (b), drawn | ip/rsb_core.sp, layout/rsb_core.py | two halves of 6 top and 22 bottom unit NMOS each, gain-code transmission gates, the quarter-scale replica (3 top and 11 bottom fingers of the halves' own size) |
| rsb_ota (c) | ip/rsb_ota.sp | two-stage Miller OTA of the replica loop: sets vbt so that vrep equals vref |
| rsb_bias (d) | ip/rsb_bias.sp | reference diodes and mirrors, vbb, vref, OTA biases, power-down |
| rsb_ctrl | ip/rsb_ctrl.sp | decoder: s1 = en·g0, s2 = en·g1, complements, pd = !en, pdb |

## Operating range

| quantity | range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | 0 to 105 C |
| process | the kit's tt, ss and ff MOS corners with typical, wcs and bcs passives |
| reference current | 50 uA into iref (not characterised at other values) |
| source | 100 ohm differential (50 ohm per side), up to 10 nH in series at each input |
| load | 1 pF per side |

The five corners that every row is judged at are those of the locked limits: tt (1.2 V,
27 C); ss at 1.08 V, 0 and 105 C with wcs passives; ff at 1.32 V, 0 and 105 C with bcs
passives. The project's rows add ff, 105 C at 1.08 V with bcs passives, where the bottom
devices' headroom is least.

## Electrical characteristics

<!-- BEGIN electrical table: generated by doc/datasheet_table.py (make plots) from a run folder; do not edit between these markers -->

### Rows of the specification and the project (CI run of 3b87ef8)

signoff's verdict on this run: PASS (every check passed).

| row | limit | min | typ (tt) | max | unit | worst at | status | source |
|---|---|---|---|---|---|---|---|---|
| gain, code 0 (0 dB) | -0.8 to 0.8 | -0.08754 | 0.1075 | 0.1864 | dB | ff_cold | met | extracted core, other blocks schematic |
| gain, code 1 (2.50 dB) | 1.7 to 3.3 | 2.318 | 2.577 | 2.680 | dB | ss_hot | met | extracted core, other blocks schematic |
| gain, code 2 (4.44 dB) | 3.6 to 5.2 | 4.153 | 4.443 | 4.572 | dB | ss_hot | met | extracted core, other blocks schematic |
| gain, code 3 (6.02 dB) | 5.2 to 6.8 | 5.600 | 5.911 | 6.063 | dB | ff_hot | met | extracted core, other blocks schematic |
| -3 dB bandwidth, code 3, 1 pF per side | >= 350 | 524.0 | 605.5 | 646.7 | MHz | ss_hot | met | extracted core, other blocks schematic |
| high-pass corner, highest of codes 0-3 | <= 1000 | 421.4 | 516.5 | 637.3 | kHz | ff_cold | met | extracted core, other blocks schematic |
| -3 dB bandwidth, code 3 (stretch) | >= 500 | 524.0 | 605.5 | 646.7 | MHz | ss_hot | met (stretch) | extracted core, other blocks schematic |
| CMRR at 10 MHz, code 3, mismatch | >= 34 | 52.05 | 63.15 (median) | 87.56 | dB | ss_hot sample 26 | met | extracted core, other blocks schematic |
| CMRR at 10 MHz, code 3, mismatch (stretch) | >= 40 | 52.05 | 63.15 (median) | 87.56 | dB | ss_hot sample 26 | met (stretch) | extracted core, other blocks schematic |
| peaking with 10 nH at each input, worst code | <= 2 | 0.003156 | 0.006883 | 0.01242 | dB | ff_cold | met | extracted core, other blocks schematic |
| step ringing by 20 ns with 10 nH, worst code | <= 1 | 0.004737 | 0.006461 | 0.007490 | % | ss_cold | met | extracted core, other blocks schematic |
| replica-loop phase margin | >= 55 | 76.63 | 79.39 | 81.49 | deg | ff_hot | met | extracted core, other blocks schematic |
| THD, 10 MHz, 0.4 Vppd, code 3, worse of balanced and single-line drive | <= -40 | -45.43 | -44.93 | -43.86 | dBc | ss_cold | met | extracted core, other blocks schematic |
| input-referred noise at 10 MHz, code 3 | <= 12 | - | 2.957 | - | nV/rtHz | tt | met | extracted core, other blocks schematic |
| supply power, enabled, idle, 50 uA reference included | <= 2 | - | 1.453 | - | mW | tt | met | extracted core, other blocks schematic |
| whole circuit with its logic, worst gain error (tt) | <= 0.8 | - | 0.1139 | - | dB | tt | met | extracted core, other blocks schematic |
| whole circuit with its logic, worst gain error | <= 0.8 | 0.1139 | 0.1139 | 0.4270 | dB | ff_hot | met | extracted core, other blocks schematic |
| start-up to 4 mV of the output common mode | <= 20 | 2.924 | 3.446 | 4.013 | us | ss_cold | met | extracted core, other blocks schematic |
| output common mode | 0.25 to 0.35 | 0.2932 | 0.3027 | 0.3248 | V | ff_hot | met | extracted core, other blocks schematic |
| model against transistors, code-3 bandwidth | <= 10 | 0.05860 | 0.1716 | 1.213 | % | ss_cold | met | model (transistors: extracted core, other blocks schematic) |
| decoder: self-checking bench failures | <= 0 | - | 0 | - | count | tt | met | Icarus |
| decoder: unknown outputs (reset test) | <= 0 | - | 0 | - | count | tt | met | Icarus |
| decoder: worst setup slack, routed | >= 0 | - | 0.8840 | - | ns | tt | met | OpenROAD flow |
| decoder: worst hold slack, routed | >= 0 | - | 0.2610 | - | ns | tt | met | OpenROAD flow |
| decoder: routing DRC and antenna violations | <= 0 | - | 0 | - | count | tt | met | OpenROAD flow |
| THD, single-line drive (whole EMF on inp) (project row) | <= -40 | -45.43 | -44.93 | -43.86 | dBc | ss_cold | met | extracted core, other blocks schematic |
| single-line THD as above, every one of 30 fixed-seed mismatch samples (project row) | <= -40 | -44.30 | - | -43.23 | dBc | ss_cold sample 20 | met | extracted core, other blocks schematic |
| single-line THD at 10 MHz, 0.4 Vppd, code 3, every one of 30 fixed-seed mismatch samples (project row) | <= -40 | -45.15 | - | -43.85 | dBc | ff_cold sample 14 | met | extracted core, other blocks schematic |
| THD, worse drive, at ff, 105 C, 1.08 V, bcs (project row) | <= -40 | -45.23 | - | -45.23 | dBc | ff_hot vdd=1.08 | met | extracted core, other blocks schematic |
| THD, single-line drive, at ff, 105 C, 1.08 V, bcs (project row) | <= -40 | -45.23 | - | -45.23 | dBc | ff_hot vdd=1.08 | met | extracted core, other blocks schematic |
| output common mode at ff, 105 C, 1.08 V, bcs (project row) | 0.25 to 0.35 | 0.3234 | - | 0.3234 | V | ff_hot vdd=1.08 | met | extracted core, other blocks schematic |
| output common mode at the operating point, every one of 30 samples (project row) | 0.25 to 0.35 | 0.2837 | 0.3026 (median) | 0.3317 | V | ff_hot sample 25 | met | extracted core, other blocks schematic |
| current a 1:1 PMOS mirror of the 50 uA reference delivers into the iref pin (design review U2) (project row) | 49 to 51 | 49.97 | 50.12 | 50.27 | uA | ff_cold | met | extracted core, other blocks schematic |
| output common mode with iref fed from the PMOS mirror (project row) | 0.25 to 0.35 | 0.2932 | 0.3027 | 0.3248 | V | ff_hot | met | extracted core, other blocks schematic |
| the model's own high-pass corner, highest over the codes, from its port runs (design review U4) (project row) | <= 1000 | 423.2 | 518.4 | 639.2 | kHz | ff_cold | met | model |

Run: CI run of 3b87ef8. Min and max are over the corners tt, ss_cold, ss_hot, ff_cold, ff_hot (a row bound to fewer corners, or to a point between them, shows its own); typ is the tt value. "worst at" is where the row is closest to its limit.

CMRR rows: min and max over every mismatch sample at every corner; typ is the median of the tt samples.

Source is read from each bench run's cells.spice: "extracted core, other blocks schematic" means rsb_core simulated from its drawn layout's extraction (Magic: devices and wiring capacitance) and rsb_input, rsb_ota, rsb_bias, rsb_ctrl from their SPICE netlists with estimated wire loads. signoff's own table labels every row of this configuration "on the schematic", its word for a run in which not every block is extracted.

### Reported figures, no limit (CI run of 3b87ef8)

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | unit | source |
|---|---|---|---|---|---|---|---|
| untrimmed output offset, sigma (30 samples a corner) | 2.163 | 2.160 | 2.136 | 2.184 | 2.172 | mV | extracted core, other blocks schematic |
| untrimmed output offset, mean | 0.1679 | 0.1667 | 0.1644 | 0.1706 | 0.1695 | mV | extracted core, other blocks schematic |
| untrimmed output offset, largest magnitude | -4.104 | -4.020 | -4.186 | -4.127 | -4.352 | mV | extracted core, other blocks schematic |
| supply power, enabled, idle, with the 50 uA reference | 1.453 | - | - | - | - | mW | extracted core, other blocks schematic |
| supply current with en low, the 50 uA reference taken off | 0.01718 | - | - | - | - | uA | extracted core, other blocks schematic |
| replica loop, unity-gain frequency | 1.326 | 1.294 | 0.9249 | 1.638 | 1.180 | MHz | extracted core, other blocks schematic |
| replica loop, phase margin | 79.39 | 81.49 | 80.20 | 77.69 | 76.63 | deg | extracted core, other blocks schematic |
| replica loop, gain margin | 32.36 | 33.01 | 32.70 | 30.70 | 27.05 | dB | extracted core, other blocks schematic |
| model / transistors: bw_c3_mhz | 604.4 / 605.5 | 570.6 / 563.8 | 527.1 / 524.0 | 644.4 / 646.7 | 565.0 / 565.3 |  | model (transistors: extracted core, other blocks schematic) |
| model / transistors: en_nv | 2.648 / 2.957 | 2.365 / 2.802 | 2.917 / 3.408 | 2.699 / 2.912 | 3.292 / 3.609 |  | model (transistors: extracted core, other blocks schematic) |
| model / transistors: gain_c0_db | 0.1213 / 0.1075 | 0.1861 / 0.1746 | -0.07613 / -0.08754 | 0.1992 / 0.1864 | -0.03134 / -0.04635 |  | model (transistors: extracted core, other blocks schematic) |
| model / transistors: gain_c1_db | 2.589 / 2.577 | 2.687 / 2.679 | 2.327 / 2.318 | 2.692 / 2.680 | 2.367 / 2.353 |  | model (transistors: extracted core, other blocks schematic) |
| model / transistors: gain_c2_db | 4.456 / 4.443 | 4.582 / 4.572 | 4.163 / 4.153 | 4.566 / 4.552 | 4.186 / 4.172 |  | model (transistors: extracted core, other blocks schematic) |
| model / transistors: gain_c3_db | 5.927 / 5.911 | 6.077 / 6.063 | 5.620 / 5.607 | 6.033 / 6.015 | 5.618 / 5.600 |  | model (transistors: extracted core, other blocks schematic) |
| model / transistors: hd2_se_dbc | -66.17 / -47.71 | -47.37 / -46.10 | -60.59 / -49.21 | -66.11 / -47.54 | -50.69 / -46.97 |  | model (transistors: extracted core, other blocks schematic) |
| model / transistors: hd3_bal_dbc | -59.43 / -58.46 | -60.32 / -58.63 | -55.92 / -55.45 | -60.45 / -59.23 | -56.67 / -56.20 |  | model (transistors: extracted core, other blocks schematic) |
| model / transistors: hd3_se_dbc | -49.78 / -48.40 | -50.05 / -48.08 | -49.24 / -48.19 | -48.99 / -47.67 | -49.53 / -48.48 |  | model (transistors: extracted core, other blocks schematic) |
| model / transistors: hp_c0_khz | 518.4 / 516.5 | 432.1 / 430.2 | 423.2 / 421.4 | 639.2 / 637.3 | 626.4 / 624.5 |  | model (transistors: extracted core, other blocks schematic) |
| model / transistors: hp_c1_khz | 517.1 / 515.5 | 431.2 / 429.6 | 422.3 / 420.9 | 637.4 / 635.7 | 624.8 / 623.1 |  | model (transistors: extracted core, other blocks schematic) |
| model / transistors: hp_c2_khz | 513.4 / 511.7 | 428.4 / 426.8 | 419.8 / 418.4 | 632.1 / 630.2 | 620.0 / 618.2 |  | model (transistors: extracted core, other blocks schematic) |
| model / transistors: hp_c3_khz | 507.3 / 505.3 | 423.7 / 421.9 | 415.5 / 413.9 | 623.9 / 621.5 | 612.1 / 609.9 |  | model (transistors: extracted core, other blocks schematic) |
| model / transistors: hp_khz | 518.4 / 516.5 | 432.1 / 430.2 | 423.2 / 421.4 | 639.2 / 637.3 | 626.4 / 624.5 |  | model (transistors: extracted core, other blocks schematic) |
| model / transistors: thd_bal_dbc | -59.40 / -58.43 | -60.28 / -58.60 | -55.89 / -55.43 | -60.42 / -59.20 | -56.64 / -56.17 |  | model (transistors: extracted core, other blocks schematic) |
| model / transistors: thd_se_dbc | -49.47 / -44.93 | -45.39 / -43.86 | -48.52 / -45.43 | -48.80 / -44.53 | -46.91 / -44.54 |  | model (transistors: extracted core, other blocks schematic) |
| code-3 bandwidth of the core alone (ideal bias; signoff/rsb_core.toml) | 593.0 | 559.6 | 505.0 | 638.7 | 543.0 | MHz | extracted core |

Offset: the differential output offset of each cmrr mismatch sample (the same fixed seeds at every corner), untrimmed; sigma with divisor N. A dash: the bench does not run at that corner.

- Drawn core (rsb_core, layout/rsb_core.py), its own run (signoff/rsb_core.toml, verdict PASS): area 3078 um2; DRC pass (no violation; density rules run only on cells with density = true; antenna rules are not run); LVS pass (86 devices and 15 ports match); extracted wiring capacitance 464 fF.
- Whole IP, not drawn: about 50,000 um2 (about 0.05 mm2), an estimate from the netlists' sizes, dominated by the MIM capacitors (README, section Layout).

<!-- END electrical table: generated by doc/datasheet_table.py -->

## Plots

<!-- BEGIN plots: generated by doc/datasheet_table.py (make plots), the captions of the PNGs that doc/plots.py draws from the same run; do not edit between these markers -->

![gain over frequency](gain_frequency.png)

**Figure 1.** Differential gain from the source's EMF to v(outp,outn) over frequency, codes 0 to 3 at the 5 corners, 1 pF per side (bench ac). CI run of 3b87ef8; extracted core, other blocks schematic.

![code-3 bandwidth per corner](bandwidth_code3.png)

**Figure 2.** Code-3 -3 dB bandwidth at each corner against the 350 MHz row and the 500 MHz stretch: lowest 524.0 MHz at ss_hot (bench ac). CI run of 3b87ef8; extracted core, other blocks schematic.

![CMRR of the mismatch samples](cmrr_mismatch.png)

**Figure 3.** CMRR at 10 MHz, code 3, of each fixed-seed mismatch sample at each corner, against the 34 dB row and the 40 dB stretch: worst 52.05 dB (ss_hot sample 26) (bench cmrr). CI run of 3b87ef8; extracted core, other blocks schematic.

![THD spectrum, single-line drive](thd_single_line.png)

**Figure 4.** Spectrum of v(outp,outn) at 10 MHz, code 3, 0.4 Vppd out, with the whole EMF on inp and inn quiet, at ss_cold, the corner where the single-line THD is worst (-43.86 dBc); the window (whole periods to the end of the run) and DFT of the THD figure (bench thd). CI run of 3b87ef8; extracted core, other blocks schematic.

![step with 10 nH](step_10nh.png)

**Figure 5.** 20 mV differential EMF step with 10 nH at each input, at ss_cold, the corner where the ringing row is worst (0.007490 %): the four codes' first 100 ns, and the worst code's residue after the fitted high-pass droop from 20 ns to 1.2 us (bench lstep). CI run of 3b87ef8; extracted core, other blocks schematic.

![model against transistors](model_transistors.png)

**Figure 6.** The model's code-3 response (dashed) against the transistors' (solid) at each corner, from the model bench's model_ac.txt; bandwidth error 0.1716 % at tt, 1.213 % at ss_cold, 0.5955 % at ss_hot, 0.3515 % at ff_cold, 0.05860 % at ff_hot. CI run of 3b87ef8; model, its transistor runs on extracted core, other blocks schematic.

![rsb_core layout](rsb_core_layout.png)

**Figure 7.** The drawn gain core and replica (rsb_core), drawn by layout/rsb_core.py from the kit's PCells; the picture is made from the built GDS by layout/plot_png.py (`make layout-png`). The same script's GDS in CI run of 3b87ef8: DRC pass, LVS pass (signoff/rsb_core.toml).

<!-- END plots: generated by doc/datasheet_table.py -->

## How to use it

**Gain code.** g1 and g0 select the bottom segments that the signal drives; the others sit
on vbb and keep their current, so the operating point and the output common mode do not
move with the code.

| g1 | g0 | code | bottom segments on the signal | nominal gain |
|---|---|---|---|---|
| 0 | 0 | 0 | base | 1 (0 dB) |
| 0 | 1 | 1 | base, seg1 | 4/3 (2.50 dB) |
| 1 | 0 | 2 | base, seg2 | 5/3 (4.44 dB) |
| 1 | 1 | 3 | base, seg1, seg2 | 2 (6.02 dB) |

The code may change while the buffer runs: the main bench steps it from 0 to 3 every 2 us
with a 10 MHz tone applied and measures each code's gain over the last 1 us of its window
(the "whole circuit" rows).

**Enable.** en high enables. en low sets pd: the reference current is diverted to vss, vbn,
vbb and vref are clamped to vss and vbp to vdd, the OTA's output (vbt) is pulled to vss, and
every segment sits on vbb, whatever g1 and g0 are. Both stacks are then off; the supply
current left, besides the 50 uA reference, is in the reported figures.

**Reference current.** 50 uA flowing from vdd into iref, from the accelerator's reference.
vbb (and with it the halves' current, about 490 uA each, and the replica's) and the OTA's
biases are derived from it (rsb_bias). vref is made of resistor ratios and does not depend on
it. The pin is a diode at 0.40 to 0.48 V, so a PMOS mirror at the lowest
supply keeps its compliance: fed from a 1:1 PMOS mirror it receives 49.97 to 50.27 uA over the
21 corners of `make crossings` (iref bench). The 50 uA counts in the supply-power row.

**Start-up.** With en tied high the supply may ramp (the benches ramp it in 1 us), or en may
rise with the supply up; in both cases the output common mode settles within 4 mV of its
final value in the start-up row's time (limit 20 us). The inputs' coupling capacitors charge
through Rb with a 300 ns time constant (at tt), the time constant of the high-pass corner.

**Inputs and outputs.** Drive inp and inn straight from the sense pair: the coupling, bias and
gate damping are inside. The outputs are meant for the ADC's 1 pF per side; no other load was
simulated.

## What was checked, and what was not

Checked:

- Every row above at the five locked corners, in the CI run named in the table: `signoff run
  signoff/rsb.toml` with rsb_core simulated from its drawn layout's extraction and the other
  blocks from their SPICE netlists with estimated wire loads; CMRR with 30 fixed-seed mismatch
  samples at each corner. The model bench at each corner (rsb/model.py: parameters from port
  runs of the blocks at that corner, its code-3 bandwidth against the whole circuit's AC run).
  The decoder: its RTL and the cells of ip/rsb_ctrl.sp against one truth table in Icarus, every
  input combination and a reset test with the code pins unknown; the kit's stock OpenROAD flow
  at its slow and fast Liberty corners with a 5% derate, every path from a pin to an output held
  to 2.0 ns; ip/rsb_ctrl.sp byte-equal to the netlist generated from the routed decoder.
  Four planted slips, each caught in CI: the two code bits crossed in the decoder's netlist (the
  code-1 gain row), the enable term of s1 missing in the RTL (the decoder bench), the bus
  paths' Rb a decade short in rsb_input (the transistors' high-pass corner row and the model's
  own), and a seg2 drain strapped to the other output in the core's layout (LVS).
  The output common mode with 30 mismatch samples at every corner, single-line THD with 30
  samples at ss_cold and at ff_cold (bench thd_se), and the iref pin fed from a PMOS mirror at
  every corner.
- The drawn core (signoff/rsb_core.toml): DRC with the kit's KLayout deck, LVS, its extracted
  netlist alone at the five corners (the core-alone bandwidth in the reported figures), and a
  planted layout slip (a seg2 drain strapped to the other output) caught by LVS.
- Outside CI, on the circuit as committed, with the drawn core and the generated decoder
  (records in the crossings and mismatch documents of this folder, with their dates and
  commands): thd, ac, loop, start-up, cmrr and iref at 23 corners that cross process, passives,
  supply and temperature (`make crossings`); CMRR and untrimmed offset over 300 fixed-seed
  samples at ss_cold, and the output common mode and single-line THD over 30 samples at every
  cold crossing and at ss and ff, 105 C, 1.08 V, bcs (`make mismatch`).
- The drawn core's LU.b distance and wide-metal spaces, measured by layout/rules.py in every
  `make gds` (figures in the README, section Layout).
- The measurement code (band edges, THD, step fit, settling, noise density) and the model's
  (port fits, the input network, the switches' pole, harmonics of a known polynomial) against
  signals with known answers (`make pytest`).

Not checked:

- Only rsb_core is drawn. rsb_input (its MIM capacitors and rppd resistors), rsb_bias,
  rsb_ota and rsb_ctrl are simulated from their netlists with estimated wire loads; the whole
  IP's area is an estimate, not a drawing.
- On the drawn core: antenna rules and density rules (signoff runs neither on this block);
  current density in the output straps (two 1.5 um Metal3 straps and a 0.4 um Metal2 track
  per row for each output's 0.4 mA): no electromigration run was made. Wire resistance is
  not extracted (capacitance only).
- Distortion above 10 MHz is not a row of the specification and is not in CI. With the whole
  EMF on one line it grows with frequency: transistor runs of the whole circuit at 100 MHz,
  0.4 Vppd, code 3 gave -28.2 dBc at tt and -29.3 dBc at ss_cold (HD2 -28.8 and -30.4 dBc),
  against -44.9 and -43.9 dBc at 10 MHz (`make linearity`, 2026-12-26, its record
  linearity.md in this folder; failure note F19). The load's current modulates the stack's:
  a review run at tt (schematic core, `signoff sim review/review.toml thd_hf --corner tt`)
  gave at 100 MHz -27.5 dBc single-line and -45.0 dBc balanced with 1 pF a side, -39.5 and
  -54.5 dBc with 0.1 pF. The model leaves this out, and its THD above 10 MHz is no prediction
  of the circuit.
- The decoder's routed layout is timed by the flow, not simulated at transistor level with
  its wiring; the transistor benches simulate its cells (ip/rsb_ctrl.sp) without wire loads.
- Noise is from .noise at tt only (the specification's row); no other corner, and no noise in
  transient runs.
- Mismatch is simulated in the CMRR bench (with the offset and the output common mode it
  reports) and the single-line THD bench (thd_se); the other rows are at nominal devices. The
  kit has no mismatch model for the reference's pnpMPA.
- Not simulated: supply rejection, other reference currents, loads other than 1 pF, input
  levels beyond the benches' sources, supply ramps other than 1 us, ESD.
