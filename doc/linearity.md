# Linearity (model)

Made 2026-12-26 07:17 UTC by `make linearity`. Parameters from the model bench's block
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
| tt | balanced | -59.4 dBc | -58.4 dBc | cancels / -59.4 | -101.5 / -58.5 |
| tt | single-line (whole EMF on inp) | -49.5 dBc | -44.9 dBc | -66.2 / -49.8 | -47.7 / -48.4 |
| ss_cold | balanced | -60.3 dBc | -58.6 dBc | cancels / -60.3 | -107.3 / -58.6 |
| ss_cold | single-line (whole EMF on inp) | -45.4 dBc | -43.9 dBc | -47.4 / -50.1 | -46.1 / -48.1 |

And at 100 MHz, single-line, 0.4 Vppd (a transistor run of the whole circuit made by this
script in the bench run's folder, the EMF from the AC gain there, 10 periods after 0.3 us):

| corner | model THD | transistors THD | model HD2 / HD3 | transistors HD2 / HD3 |
|---|---|---|---|---|
| tt | -44.6 dBc | -28.2 dBc | -46.2 / -49.9 | -28.8 / -37.7 |
| ss_cold | -31.0 dBc | -29.3 dBc | -31.0 / -50.3 | -30.4 / -35.7 |

With the whole EMF on one line the model's THD is 1.5 to 4.5 dB lower (better)
than the transistors' at 10 MHz and 1.7 to 16.4 dB lower at 100 MHz: the
transistors' distortion grows with frequency with the load's current, C_L*dv/dt, which flows
through the half's stack and modulates its current (about 60 uA peak at 100 MHz into 1 pF for
0.1 V a side, against about 490 uA a half); the model's transfer is taken at no output current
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
| 0.1 | -86.4 | -86.4 | -86.4 | -86.4 | -86.4 | -86.5 | -86.5 | -86.3 |
| 0.2 | -74.0 | -74.1 | -74.1 | -74.1 | -74.1 | -74.1 | -74.1 | -74.0 |
| 0.3 | -66.1 | -66.1 | -66.1 | -66.1 | -66.1 | -66.2 | -66.2 | -66.2 |
| 0.4 | -59.3 | -59.4 | -59.4 | -59.4 | -59.4 | -59.4 | -59.6 | -59.6 |
| 0.5 | -52.9 | -53.0 | -53.0 | -53.0 | -53.0 | -53.0 | -53.2 | -53.4 |
| 0.6 | -46.7 | -46.8 | -46.8 | -46.8 | -46.8 | -46.9 | -47.0 | -47.3 |
| 0.7 | -41.2 | -41.3 | -41.3 | -41.3 | -41.3 | -41.4 | -41.6 | -42.1 |
| 0.8 | **-37.0** | **-37.1** | **-37.1** | **-37.1** | **-37.1** | **-37.2** | **-37.4** | **-38.0** |

THD (dBc), single-line (whole EMF on inp):

| Vppd \ f | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz | 200 MHz |
|---|---|---|---|---|---|---|---|---|
| 0.1 | -69.0 | -68.9 | -68.9 | -68.5 | -67.3 | -63.0 | -58.0 | -52.6 |
| 0.2 | -62.4 | -62.4 | -62.4 | -62.1 | -61.0 | -56.8 | -51.9 | -46.5 |
| 0.3 | -56.7 | -56.9 | -57.0 | -56.8 | -56.0 | -52.7 | -48.1 | -42.9 |
| 0.4 | -49.0 | -49.4 | -49.5 | -49.5 | -49.2 | -47.7 | -44.6 | -40.1 |
| 0.5 | -41.4 | -41.8 | -41.9 | -41.9 | -41.9 | -41.4 | -40.1 | **-37.1** |
| 0.6 | **-35.7** | **-36.1** | **-36.2** | **-36.2** | **-36.1** | **-36.0** | **-35.5** | **-33.9** |
| 0.7 | **-31.7** | **-32.1** | **-32.2** | **-32.2** | **-32.2** | **-32.1** | **-31.9** | **-31.1** |
| 0.8 | **-29.0** | **-29.4** | **-29.4** | **-29.4** | **-29.4** | **-29.4** | **-29.4** | **-29.0** |


## ss_cold (1.08 V, 0 C)

THD (dBc), balanced:

| Vppd \ f | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz | 200 MHz |
|---|---|---|---|---|---|---|---|---|
| 0.1 | -87.1 | -87.2 | -87.2 | -87.2 | -87.2 | -87.3 | -87.4 | -87.8 |
| 0.2 | -74.9 | -75.0 | -75.0 | -75.0 | -75.0 | -75.1 | -75.2 | -75.6 |
| 0.3 | -67.1 | -67.1 | -67.1 | -67.1 | -67.2 | -67.2 | -67.4 | -67.7 |
| 0.4 | -60.2 | -60.3 | -60.3 | -60.3 | -60.3 | -60.4 | -60.6 | -60.9 |
| 0.5 | -53.5 | -53.6 | -53.6 | -53.6 | -53.6 | -53.6 | -53.8 | -54.1 |
| 0.6 | -46.8 | -46.8 | -46.8 | -46.9 | -46.9 | -46.9 | -47.1 | -47.3 |
| 0.7 | -40.9 | -40.9 | -41.0 | -41.0 | -41.0 | -41.1 | -41.3 | -41.7 |
| 0.8 | **-36.5** | **-36.5** | **-36.5** | **-36.5** | **-36.6** | **-36.6** | **-36.9** | **-37.4** |

THD (dBc), single-line (whole EMF on inp):

| Vppd \ f | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz | 200 MHz |
|---|---|---|---|---|---|---|---|---|
| 0.1 | -58.4 | -58.4 | -58.1 | -57.0 | -54.3 | -48.0 | -42.4 | **-36.9** |
| 0.2 | -52.5 | -52.5 | -52.2 | -51.2 | -48.4 | -42.1 | **-36.5** | **-31.0** |
| 0.3 | -49.3 | -49.3 | -49.0 | -47.9 | -45.1 | **-38.8** | **-33.2** | **-27.7** |
| 0.4 | -46.6 | -46.7 | -46.4 | -45.4 | -42.7 | **-36.6** | **-31.0** | **-25.5** |
| 0.5 | -41.4 | -41.6 | -41.5 | -41.0 | **-39.4** | **-34.5** | **-29.3** | **-23.9** |
| 0.6 | **-35.7** | **-36.0** | **-36.0** | **-35.8** | **-35.1** | **-32.1** | **-27.7** | **-22.7** |
| 0.7 | **-31.6** | **-31.8** | **-31.9** | **-31.8** | **-31.4** | **-29.6** | **-26.3** | **-21.7** |
| 0.8 | **-28.8** | **-29.0** | **-29.1** | **-29.0** | **-28.8** | **-27.6** | **-25.1** | **-21.1** |


## Points above -40 dBc

- tt, balanced, 0.8 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -37.0 dBc)
- tt, single-line (whole EMF on inp), 0.5 Vppd: 200 MHz (up to -37.1 dBc)
- tt, single-line (whole EMF on inp), 0.6 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -33.9 dBc)
- tt, single-line (whole EMF on inp), 0.7 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -31.1 dBc)
- tt, single-line (whole EMF on inp), 0.8 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -29.0 dBc)
- ss_cold, balanced, 0.8 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -36.5 dBc)
- ss_cold, single-line (whole EMF on inp), 0.1 Vppd: 200 MHz (up to -36.9 dBc)
- ss_cold, single-line (whole EMF on inp), 0.2 Vppd: 100, 200 MHz (up to -31.0 dBc)
- ss_cold, single-line (whole EMF on inp), 0.3 Vppd: 50, 100, 200 MHz (up to -27.7 dBc)
- ss_cold, single-line (whole EMF on inp), 0.4 Vppd: 50, 100, 200 MHz (up to -25.5 dBc)
- ss_cold, single-line (whole EMF on inp), 0.5 Vppd: 20, 50, 100, 200 MHz (up to -23.9 dBc)
- ss_cold, single-line (whole EMF on inp), 0.6 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -22.7 dBc)
- ss_cold, single-line (whole EMF on inp), 0.7 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -21.7 dBc)
- ss_cold, single-line (whole EMF on inp), 0.8 Vppd: 1, 2, 5, 10, 20, 50, 100, 200 MHz (up to -21.1 dBc)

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
