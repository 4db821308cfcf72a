# Linearity (model)

Made 2026-12-26 03:50 UTC by `make linearity`. Parameters from the model bench's block
runs at each corner (`signoff sim signoff/rsb.toml model --corner CORNER --out
build/linearity/CORNER`): rsb_core extracted from its layout, the other blocks
schematic. Code 3, THD of v(outp,outn) from harmonics 2 to 7, the EMF set from the model's
linear gain at each frequency for the stated output (as the thd bench sets it from the AC
gain). Bold: above -40 dBc (before rounding).

The model: a polynomial (degree 9, 2-D in the two gate voltages) fitted to one half's DC
transfer over the region the drive reaches, driven by the gate voltages of the linear input
network (coupling capacitors, bias resistors, gate damping, the gates' Miller capacitance at
the half's gain), with two charge terms from port runs at DC offsets of each gate: the
gates' capacitance against their level in the coupling dividers, and outp's capacitance
against the gates' levels, whose current is taken through the output conductance; each
harmonic then passes the linear output pole. It leaves out: whatever charge-storage
distortion those small-signal capacitances do not give (at 10 MHz the transistors'
single-line HD2 is larger than the model's, table below), the mismatch of the two halves
(so balanced drive has no even harmonics), the replica loop's and the bias nodes' response
to the signal, and the bias resistors' share of the dividers in the nonlinear charge below
a few MHz (the linear network keeps them). Above 10 MHz one transistor run (below) checks
the frequency columns.

Model against transistors at 10 MHz, 0.4 Vppd (the same bench run's thd deck, whole circuit):

| corner | drive | model THD | transistors THD | model HD2 / HD3 | transistors HD2 / HD3 |
|---|---|---|---|---|---|
| tt | balanced | -58.3 dBc | -57.2 dBc | cancels / -58.4 | -102.2 / -57.2 |
| tt | single-line (whole EMF on inp) | -47.3 dBc | -43.0 dBc | -60.0 / -47.6 | -45.8 / -46.3 |
| ss_cold | balanced | -62.0 dBc | -59.2 dBc | cancels / -62.1 | -110.1 / -59.2 |
| ss_cold | single-line (whole EMF on inp) | -43.4 dBc | -41.5 dBc | -44.5 / -50.3 | -42.7 / -47.9 |

And at 100 MHz, single-line, 0.4 Vppd (a transistor run of the whole circuit made by this
script in the bench run's folder, the EMF from the AC gain there, 10 periods after 0.3 us):

| corner | model THD | transistors THD | model HD2 / HD3 | transistors HD2 / HD3 |
|---|---|---|---|---|
| tt | -43.5 dBc | -26.9 dBc | -45.5 / -47.9 | -27.4 / -36.3 |
| ss_cold | -31.1 dBc | -27.5 dBc | -31.2 / -50.4 | -28.3 / -35.2 |

With the whole EMF on one line the model's THD is 1.9 to 4.3 dB lower (better)
than the transistors' at 10 MHz and 3.6 to 16.6 dB lower at 100 MHz: the
transistors' distortion grows with frequency with the load's current, C_L*dv/dt, which flows
through the half's stack and modulates its current (about 60 uA peak at 100 MHz into 1 pF for
0.1 V a side, against about 410 uA a half); the model's transfer is taken at no output current
and does not hold it. A review run (`signoff sim review/review.toml thd_hf --corner tt`,
schematic core, 100 MHz, 0.4 Vppd, 2026-12-25) gave -27.5 dBc single-line and -45.0 dBc
balanced with 1 pF a side, -39.5 and -54.5 dBc with 0.1 pF (`--at cl=0.1p`). So the model's
columns above 10 MHz, both drives, are no prediction of the circuit (they were lower than the
transistors' wherever a run checked them). The thd bench is the record for the locked row (10 MHz).

![THD against output and frequency](linearity.png)

## tt (1.2 V, 27 C)

THD (dBc), balanced:

| Vppd \ f | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz | 200 MHz |
|---|---|---|---|---|---|---|---|---|
| 0.1 | -85.5 | -85.6 | -85.6 | -85.6 | -85.6 | -85.7 | -85.7 | -85.6 |
| 0.2 | -73.2 | -73.2 | -73.2 | -73.2 | -73.2 | -73.3 | -73.4 | -73.3 |
| 0.3 | -65.1 | -65.2 | -65.2 | -65.2 | -65.2 | -65.3 | -65.4 | -65.4 |
| 0.4 | -58.3 | -58.3 | -58.3 | -58.3 | -58.4 | -58.4 | -58.6 | -58.7 |
| 0.5 | -51.7 | -51.8 | -51.8 | -51.8 | -51.8 | -51.9 | -52.1 | -52.2 |
| 0.6 | -45.4 | -45.5 | -45.5 | -45.5 | -45.5 | -45.5 | -45.8 | -46.0 |
| 0.7 | -40.0 | -40.1 | -40.1 | -40.1 | -40.1 | -40.2 | -40.5 | -40.9 |
| 0.8 | **-35.9** | **-35.9** | **-36.0** | **-36.0** | **-36.0** | **-36.1** | **-36.4** | **-37.0** |

THD (dBc), single-line (whole EMF on inp):

| Vppd \ f | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz | 200 MHz |
|---|---|---|---|---|---|---|---|---|
| 0.1 | -67.5 | -67.5 | -67.4 | -67.1 | -66.1 | -62.2 | -57.3 | -52.0 |
| 0.2 | -60.0 | -60.0 | -60.1 | -59.9 | -59.0 | -55.7 | -51.1 | -46.0 |
| 0.3 | -53.7 | -53.9 | -54.0 | -53.9 | -53.4 | -51.1 | -47.2 | -42.3 |
| 0.4 | -46.8 | -47.2 | -47.3 | -47.3 | -47.1 | -46.0 | -43.5 | **-39.4** |
| 0.5 | -40.0 | -40.5 | -40.6 | -40.6 | -40.5 | -40.2 | **-39.1** | **-36.4** |
| 0.6 | **-34.8** | **-35.2** | **-35.3** | **-35.3** | **-35.3** | **-35.2** | **-34.8** | **-33.3** |
| 0.7 | **-31.2** | **-31.5** | **-31.6** | **-31.6** | **-31.6** | **-31.6** | **-31.5** | **-30.7** |
| 0.8 | **-28.7** | **-29.0** | **-29.0** | **-29.0** | **-29.0** | **-29.0** | **-29.1** | **-28.7** |


## ss_cold (1.08 V, 0 C)

THD (dBc), balanced:

| Vppd \ f | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz | 200 MHz |
|---|---|---|---|---|---|---|---|---|
| 0.1 | -88.9 | -88.9 | -88.9 | -88.9 | -88.9 | -88.8 | -88.4 | -87.1 |
| 0.2 | -76.4 | -76.5 | -76.5 | -76.5 | -76.5 | -76.4 | -76.0 | -74.9 |
| 0.3 | -68.5 | -68.6 | -68.6 | -68.6 | -68.6 | -68.5 | -68.3 | -67.3 |
| 0.4 | -62.0 | -62.0 | -62.0 | -62.0 | -62.0 | -62.0 | -61.9 | -61.3 |
| 0.5 | -55.8 | -55.8 | -55.8 | -55.8 | -55.8 | -55.9 | -55.9 | -55.6 |
| 0.6 | -49.2 | -49.2 | -49.2 | -49.3 | -49.3 | -49.3 | -49.4 | -49.3 |
| 0.7 | -42.8 | -42.8 | -42.9 | -42.9 | -42.9 | -43.0 | -43.2 | -43.4 |
| 0.8 | **-37.9** | **-37.9** | **-37.9** | **-37.9** | **-37.9** | **-38.0** | **-38.3** | **-38.6** |

THD (dBc), single-line (whole EMF on inp):

| Vppd \ f | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz | 200 MHz |
|---|---|---|---|---|---|---|---|---|
| 0.1 | -57.4 | -57.4 | -57.2 | -56.4 | -54.0 | -48.2 | -42.7 | **-37.2** |
| 0.2 | -51.2 | -51.2 | -51.0 | -50.2 | -48.0 | -42.2 | **-36.8** | **-31.3** |
| 0.3 | -47.3 | -47.3 | -47.2 | -46.5 | -44.4 | **-38.8** | **-33.4** | **-28.0** |
| 0.4 | -44.0 | -44.1 | -44.0 | -43.4 | -41.6 | **-36.4** | **-31.1** | **-25.7** |
| 0.5 | -40.5 | -40.7 | -40.6 | -40.2 | **-38.9** | **-34.4** | **-29.4** | **-24.1** |
| 0.6 | **-36.3** | **-36.5** | **-36.5** | **-36.3** | **-35.6** | **-32.4** | **-27.9** | **-22.9** |
| 0.7 | **-32.5** | **-32.7** | **-32.8** | **-32.7** | **-32.3** | **-30.2** | **-26.6** | **-22.0** |
| 0.8 | **-29.7** | **-29.9** | **-29.9** | **-29.9** | **-29.6** | **-28.3** | **-25.4** | **-21.3** |


## Points above -40 dBc

- tt, balanced, 0.8 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -35.9 dBc)
- tt, single-line (whole EMF on inp), 0.4 Vppd: 200 MHz (up to -39.4 dBc)
- tt, single-line (whole EMF on inp), 0.5 Vppd: 100, 200 MHz (up to -36.4 dBc)
- tt, single-line (whole EMF on inp), 0.6 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -33.3 dBc)
- tt, single-line (whole EMF on inp), 0.7 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -30.7 dBc)
- tt, single-line (whole EMF on inp), 0.8 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -28.7 dBc)
- ss_cold, balanced, 0.8 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -37.9 dBc)
- ss_cold, single-line (whole EMF on inp), 0.1 Vppd: 200 MHz (up to -37.2 dBc)
- ss_cold, single-line (whole EMF on inp), 0.2 Vppd: 100, 200 MHz (up to -31.3 dBc)
- ss_cold, single-line (whole EMF on inp), 0.3 Vppd: 50, 100, 200 MHz (up to -28.0 dBc)
- ss_cold, single-line (whole EMF on inp), 0.4 Vppd: 50, 100, 200 MHz (up to -25.7 dBc)
- ss_cold, single-line (whole EMF on inp), 0.5 Vppd: 20, 50, 100, 200 MHz (up to -24.1 dBc)
- ss_cold, single-line (whole EMF on inp), 0.6 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -22.9 dBc)
- ss_cold, single-line (whole EMF on inp), 0.7 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -22.0 dBc)
- ss_cold, single-line (whole EMF on inp), 0.8 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -21.3 dBc)

## The thd bench's transient

The thd and thd_se benches start the tone early by the top coupling path's lead at 10 MHz
(about 3 degrees, read from each run's AC), so that the operating point already holds the
coupling paths' steady state. They run 1.3 us at steps of 1.5 ns and take the
spectrum over the 10 periods after 0.3 us. The thd deck of 04ec2b4 started
the tone at phase 0, which leaves a droop of about 5% of the amplitude that decays with
Rb*Cc = 300 ns, and ran 3.2 us at 0.1 ns with the spectrum over 21 periods after 1.1 us.
Both on the same circuit, by `make thd-check` at d599129 on 2026-12-26 03:47 UTC, each
run `signoff sim build/thd_check/thd_check.toml BENCH --corner CORNER -j 1 --out build/thd_check/BENCH.CORNER` on one core. THD in dBc:

| corner | drive | thd of 04ec2b4 | thd | thd_se | thd less 04ec2b4 (dB) |
|---|---|---|---|---|---|
| tt | balanced | -57.23 | -57.16 |  | +0.07 |
| tt | single-line | -42.98 | -42.97 | -42.97 | +0.01 |
| ss_cold | balanced | -59.31 | -59.22 |  | +0.09 |
| ss_cold | single-line | -41.52 | -41.52 | -41.52 | -0.00 |
| ff_cold | balanced | -54.35 | -54.30 |  | +0.04 |
| ff_cold | single-line | -41.02 | -41.02 | -41.02 | +0.01 |

The largest difference is 0.09 dB. CPU time of one run (two transients for thd, one for
thd_se): 216 to 229 s for the deck of 04ec2b4,
12 to 13 s for thd, 7 to 9 s for thd_se.
