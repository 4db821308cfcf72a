* rsb_ota: two-stage Miller OTA of the replica-bias loop
.subckt rsb_ota vinp vinn out vbp vbn pd pdb vdd vss

* first stage
XMT tail vbp vdd vdd sg13_lv_pmos w=16u l=8u ng=1
* the pair sits in weak inversion for the tail's headroom at ss_cold, 80 um2 a side for 0.25 mV sigma(Vth)
XM1 d1 vinp tail tail sg13_lv_pmos w=80u l=1u ng=8
XM2 d2 vinn tail tail sg13_lv_pmos w=80u l=1u ng=8

* folding diodes and mirrors
* each device has its own 80 kohm source resistor (0.1 V), which divides its Vth mismatch at the input by 2.2 to 3.0
XD1a d1 d1 s1a vss sg13_lv_nmos w=4u l=4u ng=1
XD1b d1 d1 s1b vss sg13_lv_nmos w=4u l=4u ng=1
XD2a d2 d2 s2a vss sg13_lv_nmos w=4u l=4u ng=1
XD2b d2 d2 s2b vss sg13_lv_nmos w=4u l=4u ng=1
XM3 n3 d1 s3 vss sg13_lv_nmos w=4u l=4u ng=1
XM6 n1 d2 s6 vss sg13_lv_nmos w=4u l=4u ng=1
XRS1a s1a vss vss rppd w=0.5u l=154u b=0
XRS1b s1b vss vss rppd w=0.5u l=154u b=0
XRS2a s2a vss vss rppd w=0.5u l=154u b=0
XRS2b s2b vss vss rppd w=0.5u l=154u b=0
XRS3 s3 vss vss rppd w=0.5u l=154u b=0
XRS6 s6 vss vss rppd w=0.5u l=154u b=0

* pmos mirror
XM4 n3 n3 vdd vdd sg13_lv_pmos w=80u l=1u ng=32
XM5 n1 n3 vdd vdd sg13_lv_pmos w=80u l=1u ng=32

* second stage
* weak inversion for the least Vdsat: vbt is 0.17 V under vdd at ss_cold
XM7 out n1 vdd vdd sg13_lv_pmos w=160u l=0.5u ng=64
XM8a out vbn vss vss sg13_lv_nmos w=4u l=8u ng=1
XM8b out vbn vss vss sg13_lv_nmos w=4u l=8u ng=1

* miller compensation
* 3.0 pF holds the unity-gain frequency near 1 MHz, below the pole of the degenerated folding nodes
XCC out nz cap_cmim w=45u l=45u
XRZ n1 nz vss rppd w=0.5u l=10u b=0

* power-down clamps
XPU n1 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPD out pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends rsb_ota
