# Linearity (model)

Made 2026-12-26 12:23 UTC by `make linearity`. Parameters from the model bench's block
runs at each corner (`signoff sim signoff/rsb.toml model --corner CORNER --out
build/linearity/CORNER`): rsb_core extracted from its layout, the other blocks
schematic. Code 3, THD of v(outp,outn) from harmonics 2 to 7, the EMF set from the model's
linear gain at each frequency for the stated output (as the thd bench sets it from the AC
gain). Bold: above -40 dBc (before rounding).

The model drives one half's DC transfer with the gate voltages of the linear input network
(coupling capacitors, bias resistors, gate damping, the gates' Miller capacitance at the
half's gain), corrected by the gates' capacitance against their level. Each half's output is
then solved over one period with the current into outp: the load's C_L*dv/dt, outp's own
capacitance and its change with the gates' levels, and the gates' feed-forward, whose bus
part is the bus's Cgd and the delay of its transconductance (the bottom devices' own and the
switched segments' behind their switches, which dominates at the slow corners). That
current flows through the half's stack, whose output resistance grows several times as the
bottom's current falls in the single-line drive's trough, so it makes second harmonic at any
frequency: the half's transfer is swept with a current into outp as well. All of these come
from port runs of the circuit at the corner, fitted over the region the drive reaches. The
model leaves out the mismatch of the two halves (so balanced drive has no even harmonics) and
the bias nodes' response to the signal.

Model against transistors at 0.4 Vppd, single-line (whole EMF on inp), at 10, 30, 100 MHz. The
10 MHz runs are the bench's thd deck; the others are that deck at the tone's frequency, run by
this script in the bench run's folder (10 periods after 0.3 us). The model holds where
its THD is within 3 dB of the transistors':

| corner | f | model THD | transistors THD | model less transistors | model HD2 / HD3 | transistors HD2 / HD3 | holds |
|---|---|---|---|---|---|---|---|
| tt | 10 MHz | -45.1 dBc | -44.9 dBc | -0.1 dB | -47.5 / -49.0 | -47.5 / -48.7 | yes |
| tt | 30 MHz | -37.3 dBc | -37.2 dBc | -0.1 dB | -38.1 / -44.8 | -38.1 / -44.5 | yes |
| tt | 100 MHz | -28.3 dBc | -28.0 dBc | -0.3 dB | -28.8 / -38.0 | -28.5 / -37.6 | yes |
| ss_cold | 10 MHz | -43.7 dBc | -44.0 dBc | +0.3 dB | -45.5 / -48.5 | -46.5 / -47.7 | yes |
| ss_cold | 30 MHz | -37.3 dBc | -38.4 dBc | +1.1 dB | -38.7 / -43.1 | -41.5 / -41.5 | yes |
| ss_cold | 100 MHz | -29.2 dBc | -30.5 dBc | +1.3 dB | -30.1 / -36.7 | -33.3 / -33.8 | yes |

Balanced drive at the same points:

| corner | f | model THD | transistors THD | model less transistors | model HD3 | transistors HD2 / HD3 |
|---|---|---|---|---|---|---|
| tt | 10 MHz | -58.7 dBc | -58.6 dBc | -0.2 dB | -58.8 | -103.7 / -58.6 |
| tt | 30 MHz | -54.4 dBc | -54.2 dBc | -0.2 dB | -54.4 | -91.7 / -54.2 |
| tt | 100 MHz | -46.2 dBc | -46.2 dBc | -0.0 dB | -46.2 | -76.8 / -46.2 |
| ss_cold | 10 MHz | -58.9 dBc | -58.3 dBc | -0.6 dB | -58.9 | -97.7 / -58.3 |
| ss_cold | 30 MHz | -53.2 dBc | -52.0 dBc | -1.1 dB | -53.2 | -89.7 / -52.1 |
| ss_cold | 100 MHz | -44.9 dBc | -43.6 dBc | -1.3 dB | -44.9 | -77.0 / -43.6 |

The model holds at every checked point. Other frequencies than 10, 30, 100 MHz, and other
outputs than 0.4 Vppd, were not checked against a transistor run.
A dash in the tables marks a drive beyond what the port runs hold, where the model gives no
figure. The reasons given (N a number that varies):

- the drive's region N V is beyond the output-current sweep's N V
- the output current reaches N uA, beyond the N uA the sweeps hold
- the output current's effect is not quadratic over the levels (misfit N)
- the output's solve did not converge in N steps

![THD against output and frequency](linearity.png)

## tt (1.2 V, 27 C)

THD (dBc), balanced:

| Vppd \ f | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz | 200 MHz |
|---|---|---|---|---|---|---|---|---|
| 0.1 | -86.9 | -86.9 | -86.5 | -85.3 | -82.3 | -76.0 | -70.8 | -66.7 |
| 0.2 | -74.7 | -74.6 | -74.2 | -73.0 | -70.1 | -63.9 | -58.7 | -54.6 |
| 0.3 | -66.7 | -66.7 | -66.3 | -65.3 | -62.6 | -56.5 | -51.5 | -47.6 |
| 0.4 | -59.8 | -59.8 | -59.5 | -58.7 | -56.5 | -51.0 | -46.2 | - |
| 0.5 | -53.2 | -53.2 | -53.1 | -52.6 | -51.0 | -45.9 | **-39.8** | - |
| 0.6 | -46.9 | -46.9 | -46.9 | -46.7 | -45.9 | -42.0 | - | - |
| 0.7 | - | - | - | - | - | - | - | - |
| 0.8 | - | - | - | - | - | - | - | - |

THD (dBc), single-line (whole EMF on inp):

| Vppd \ f | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz | 200 MHz |
|---|---|---|---|---|---|---|---|---|
| 0.1 | -65.6 | -65.3 | -63.3 | -59.6 | -54.5 | -46.9 | -41.2 | **-36.0** |
| 0.2 | -59.6 | -59.3 | -57.1 | -53.3 | -48.1 | -40.5 | **-34.9** | **-30.1** |
| 0.3 | -55.6 | -55.2 | -53.1 | -49.2 | -44.0 | **-36.5** | **-31.1** | - |
| 0.4 | -49.5 | -49.4 | -48.0 | -45.1 | -40.4 | **-33.3** | **-28.3** | - |
| 0.5 | -42.1 | -42.1 | -41.4 | **-39.7** | **-36.3** | **-30.5** | - | - |
| 0.6 | **-36.2** | **-36.2** | **-35.7** | **-34.6** | **-32.2** | - | - | - |
| 0.7 | - | - | - | - | - | - | - | - |
| 0.8 | - | - | - | - | - | - | - | - |


## ss_cold (1.08 V, 0 C)

THD (dBc), balanced:

| Vppd \ f | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz | 200 MHz |
|---|---|---|---|---|---|---|---|---|
| 0.1 | -88.0 | -87.8 | -87.0 | -85.0 | -81.1 | -74.2 | -69.3 | -66.7 |
| 0.2 | -75.7 | -75.6 | -74.8 | -72.8 | -68.9 | -62.1 | -57.3 | -54.8 |
| 0.3 | -67.8 | -67.7 | -67.0 | -65.2 | -61.5 | -54.8 | -50.1 | -47.8 |
| 0.4 | -60.8 | -60.7 | -60.2 | -58.9 | -55.8 | -49.5 | -44.9 | - |
| 0.5 | -53.9 | -53.8 | -53.2 | -51.4 | -47.4 | **-38.5** | - | - |
| 0.6 | -46.9 | -46.7 | -45.5 | -42.4 | **-36.5** | - | - | - |
| 0.7 | - | - | - | - | - | - | - | - |
| 0.8 | - | - | - | - | - | - | - | - |

THD (dBc), single-line (whole EMF on inp):

| Vppd \ f | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz | 200 MHz |
|---|---|---|---|---|---|---|---|---|
| 0.1 | -57.4 | -57.4 | -57.2 | -56.4 | -54.2 | -48.5 | -43.2 | **-37.9** |
| 0.2 | -51.6 | -51.5 | -51.2 | -50.3 | -47.8 | -41.8 | **-36.6** | **-31.8** |
| 0.3 | -48.5 | -48.4 | -48.0 | -46.7 | -43.6 | **-37.3** | **-32.3** | - |
| 0.4 | -46.2 | -46.1 | -45.4 | -43.7 | -40.1 | **-33.6** | **-29.2** | - |
| 0.5 | -41.6 | -41.6 | -41.0 | **-39.5** | **-36.3** | **-30.1** | - | - |
| 0.6 | - | - | - | - | - | - | - | - |
| 0.7 | - | - | - | - | - | - | - | - |
| 0.8 | - | - | - | - | - | - | - | - |


## Points above -40 dBc

- tt, balanced, 0.5 Vppd: 100 MHz (up to -39.8 dBc)
- tt, single-line (whole EMF on inp), 0.1 Vppd: 200 MHz (up to -36.0 dBc)
- tt, single-line (whole EMF on inp), 0.2 Vppd: 100, 200 MHz (up to -30.1 dBc)
- tt, single-line (whole EMF on inp), 0.3 Vppd: 50, 100 MHz (up to -31.1 dBc)
- tt, single-line (whole EMF on inp), 0.4 Vppd: 50, 100 MHz (up to -28.3 dBc)
- tt, single-line (whole EMF on inp), 0.5 Vppd: 10, 20, 50 MHz (up to -30.5 dBc)
- tt, single-line (whole EMF on inp), 0.6 Vppd: 1, 2, 5, 10, 20 MHz (up to -32.2 dBc)
- ss_cold, balanced, 0.5 Vppd: 50 MHz (up to -38.5 dBc)
- ss_cold, balanced, 0.6 Vppd: 20 MHz (up to -36.5 dBc)
- ss_cold, single-line (whole EMF on inp), 0.1 Vppd: 200 MHz (up to -37.9 dBc)
- ss_cold, single-line (whole EMF on inp), 0.2 Vppd: 100, 200 MHz (up to -31.8 dBc)
- ss_cold, single-line (whole EMF on inp), 0.3 Vppd: 50, 100 MHz (up to -32.3 dBc)
- ss_cold, single-line (whole EMF on inp), 0.4 Vppd: 50, 100 MHz (up to -29.2 dBc)
- ss_cold, single-line (whole EMF on inp), 0.5 Vppd: 10, 20, 50 MHz (up to -30.1 dBc)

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
