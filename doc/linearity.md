# Linearity (model)

Made 2026-12-25 15:41 UTC by `make linearity`. Parameters from the model bench's block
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
| tt | balanced | -58.3 dBc | -57.3 dBc | cancels / -58.4 | -95.3 / -57.3 |
| tt | single-line (whole EMF on inp) | -47.4 dBc | -43.2 dBc | -61.6 / -47.7 | -46.1 / -46.4 |
| ss_cold | balanced | -58.6 dBc | -56.9 dBc | cancels / -58.6 | -93.0 / -56.9 |
| ss_cold | single-line (whole EMF on inp) | -43.9 dBc | -41.7 dBc | -46.9 / -47.2 | -44.3 / -45.4 |

And at 100 MHz, single-line, 0.4 Vppd (a transistor run of the whole circuit made by this
script in the bench run's folder, the EMF from the AC gain there, 21 periods after 1.1 us):

| corner | model THD | transistors THD | model HD2 / HD3 | transistors HD2 / HD3 |
|---|---|---|---|---|
| tt | -43.6 dBc | -27.1 dBc | -45.6 / -48.0 | -27.6 / -36.4 |
| ss_cold | -31.1 dBc | -27.4 dBc | -31.2 / -47.5 | -28.3 / -34.5 |

With the whole EMF on one line the model's THD is 2.2 to 4.2 dB lower (better)
than the transistors' at 10 MHz and 3.7 to 16.5 dB lower at 100 MHz: the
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
| 0.1 | -85.6 | -85.7 | -85.7 | -85.7 | -85.7 | -85.7 | -85.8 | -85.7 |
| 0.2 | -73.2 | -73.2 | -73.3 | -73.3 | -73.3 | -73.3 | -73.4 | -73.3 |
| 0.3 | -65.1 | -65.2 | -65.2 | -65.2 | -65.2 | -65.3 | -65.4 | -65.4 |
| 0.4 | -58.2 | -58.3 | -58.3 | -58.3 | -58.3 | -58.4 | -58.6 | -58.7 |
| 0.5 | -51.7 | -51.7 | -51.7 | -51.8 | -51.8 | -51.8 | -52.0 | -52.2 |
| 0.6 | -45.4 | -45.5 | -45.5 | -45.5 | -45.5 | -45.5 | -45.7 | -46.0 |
| 0.7 | -40.0 | -40.1 | -40.1 | -40.1 | -40.1 | -40.2 | -40.5 | -40.9 |
| 0.8 | **-35.9** | **-36.0** | **-36.0** | **-36.0** | **-36.0** | **-36.1** | **-36.4** | **-37.0** |

THD (dBc), single-line (whole EMF on inp):

| Vppd \ f | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz | 200 MHz |
|---|---|---|---|---|---|---|---|---|
| 0.1 | -67.9 | -67.9 | -67.8 | -67.5 | -66.4 | -62.3 | -57.4 | -52.1 |
| 0.2 | -60.5 | -60.5 | -60.5 | -60.3 | -59.4 | -55.9 | -51.3 | -46.0 |
| 0.3 | -54.1 | -54.3 | -54.4 | -54.3 | -53.8 | -51.3 | -47.3 | -42.4 |
| 0.4 | -46.9 | -47.4 | -47.5 | -47.4 | -47.2 | -46.1 | -43.6 | **-39.4** |
| 0.5 | -40.0 | -40.5 | -40.6 | -40.6 | -40.6 | -40.2 | **-39.1** | **-36.4** |
| 0.6 | **-34.7** | **-35.2** | **-35.3** | **-35.3** | **-35.3** | **-35.2** | **-34.8** | **-33.3** |
| 0.7 | **-31.1** | **-31.5** | **-31.6** | **-31.6** | **-31.6** | **-31.5** | **-31.4** | **-30.7** |
| 0.8 | **-28.6** | **-28.9** | **-29.0** | **-29.0** | **-29.0** | **-29.0** | **-29.0** | **-28.7** |


## ss_cold (1.08 V, 0 C)

THD (dBc), balanced:

| Vppd \ f | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz | 200 MHz |
|---|---|---|---|---|---|---|---|---|
| 0.1 | -85.6 | -85.6 | -85.6 | -85.6 | -85.6 | -85.7 | -85.8 | -85.7 |
| 0.2 | -73.5 | -73.5 | -73.5 | -73.5 | -73.5 | -73.5 | -73.6 | -73.5 |
| 0.3 | -65.6 | -65.6 | -65.6 | -65.6 | -65.6 | -65.7 | -65.8 | -65.8 |
| 0.4 | -58.5 | -58.6 | -58.6 | -58.6 | -58.6 | -58.6 | -58.8 | -58.9 |
| 0.5 | -51.5 | -51.5 | -51.5 | -51.5 | -51.6 | -51.6 | -51.8 | -51.9 |
| 0.6 | -44.7 | -44.7 | -44.7 | -44.7 | -44.7 | -44.8 | -45.0 | -45.2 |
| 0.7 | **-39.0** | **-39.0** | **-39.0** | **-39.1** | **-39.1** | **-39.2** | **-39.5** | **-39.9** |
| 0.8 | **-34.9** | **-34.9** | **-34.9** | **-34.9** | **-34.9** | **-35.0** | **-35.4** | **-36.0** |

THD (dBc), single-line (whole EMF on inp):

| Vppd \ f | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz | 200 MHz |
|---|---|---|---|---|---|---|---|---|
| 0.1 | -58.4 | -58.4 | -58.1 | -57.1 | -54.4 | -48.2 | -42.6 | **-37.1** |
| 0.2 | -52.2 | -52.3 | -52.0 | -51.0 | -48.4 | -42.2 | **-36.7** | **-31.2** |
| 0.3 | -48.4 | -48.4 | -48.2 | -47.3 | -44.9 | **-38.9** | **-33.3** | **-27.9** |
| 0.4 | -44.6 | -44.7 | -44.6 | -43.9 | -41.9 | **-36.4** | **-31.1** | **-25.7** |
| 0.5 | **-39.2** | **-39.5** | **-39.4** | **-39.1** | **-38.1** | **-34.1** | **-29.2** | **-24.0** |
| 0.6 | **-34.2** | **-34.4** | **-34.5** | **-34.3** | **-33.8** | **-31.4** | **-27.6** | **-22.8** |
| 0.7 | **-30.6** | **-30.8** | **-30.8** | **-30.8** | **-30.5** | **-29.0** | **-26.1** | **-21.8** |
| 0.8 | **-28.1** | **-28.3** | **-28.3** | **-28.3** | **-28.1** | **-27.1** | **-24.9** | **-21.1** |


## Points above -40 dBc

- tt, balanced, 0.8 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -35.9 dBc)
- tt, single-line (whole EMF on inp), 0.4 Vppd: 200 MHz (up to -39.4 dBc)
- tt, single-line (whole EMF on inp), 0.5 Vppd: 100, 200 MHz (up to -36.4 dBc)
- tt, single-line (whole EMF on inp), 0.6 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -33.3 dBc)
- tt, single-line (whole EMF on inp), 0.7 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -30.7 dBc)
- tt, single-line (whole EMF on inp), 0.8 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -28.6 dBc)
- ss_cold, balanced, 0.7 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -39.0 dBc)
- ss_cold, balanced, 0.8 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -34.9 dBc)
- ss_cold, single-line (whole EMF on inp), 0.1 Vppd: 200 MHz (up to -37.1 dBc)
- ss_cold, single-line (whole EMF on inp), 0.2 Vppd: 100, 200 MHz (up to -31.2 dBc)
- ss_cold, single-line (whole EMF on inp), 0.3 Vppd: 50, 100, 200 MHz (up to -27.9 dBc)
- ss_cold, single-line (whole EMF on inp), 0.4 Vppd: 50, 100, 200 MHz (up to -25.7 dBc)
- ss_cold, single-line (whole EMF on inp), 0.5 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -24.0 dBc)
- ss_cold, single-line (whole EMF on inp), 0.6 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -22.8 dBc)
- ss_cold, single-line (whole EMF on inp), 0.7 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -21.8 dBc)
- ss_cold, single-line (whole EMF on inp), 0.8 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -21.1 dBc)
