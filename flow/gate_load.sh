#!/bin/sh
set -u
M="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice"
MUX="$(pwd)/ip/rsb_mux.sp"
W="${1:-build/gate_load}"; rm -rf "$W" && mkdir -p "$W" || exit 1
[ -f "$MUX" ] || { echo "gate_load: no $MUX (run from the project's root)" >&2; exit 1; }

# gate charge deck
cat >"$W/.spiceinit" <<EOI
set num_threads=1
set ng_nomodcheck
osdi $M/osdi/psp103.osdi
EOI
cat >"$W/gate_load.sp" <<EOD
* gate charge of the decoder's outputs
.lib $M/models/cornerMOSlv.lib mos_tt
.include "$MUX"
.temp 27
Vb vbb 0 0.35
Vt vbt 0 0.83
Vdd vdd 0 1.2
* rising outputs s2, s1, pd; falling outputs s2b, s1b, pdb
Vs2 s2 0 pwl(0 0 1n 0 2n 1.2)
Vs1 s1 0 pwl(0 0 1n 0 2n 1.2)
Vpd pd 0 pwl(0 0 1n 0 2n 1.2)
Vs2b s2b 0 pwl(0 1.2 1n 1.2 2n 0)
Vs1b s1b 0 pwl(0 1.2 1n 1.2 2n 0)
Vpdb pdb 0 pwl(0 1.2 1n 1.2 2n 0)
* rail 0 to rail 1: m1 and m0b rising, m0 and m1b falling
Vm1 m1 0 pwl(0 0 1n 0 2n 1.2)
Vm0b m0b 0 pwl(0 0 1n 0 2n 1.2)
Vm0 m0 0 pwl(0 1.2 1n 1.2 2n 0)
Vm1b m1b 0 pwl(0 1.2 1n 1.2 2n 0)
* seg2 switches of halves A and B (XSA2N XRA2P XSA2P XRA2N and the B copies)
XA2N vbb s2 vbb 0 sg13_lv_nmos w=48u l=0.13u ng=8
XB2N vbb s2 vbb 0 sg13_lv_nmos w=48u l=0.13u ng=8
XA2R vbb s2 vbb vbb sg13_lv_pmos w=8u l=0.13u ng=2
XB2R vbb s2 vbb vbb sg13_lv_pmos w=8u l=0.13u ng=2
XA2P vbb s2b vbb vbb sg13_lv_pmos w=48u l=0.13u ng=8
XB2P vbb s2b vbb vbb sg13_lv_pmos w=48u l=0.13u ng=8
XA2Q vbb s2b vbb 0 sg13_lv_nmos w=8u l=0.13u ng=2
XB2Q vbb s2b vbb 0 sg13_lv_nmos w=8u l=0.13u ng=2
* seg1 switches
XA1N vbb s1 vbb 0 sg13_lv_nmos w=24u l=0.13u ng=4
XB1N vbb s1 vbb 0 sg13_lv_nmos w=24u l=0.13u ng=4
XA1R vbb s1 vbb vbb sg13_lv_pmos w=4u l=0.13u ng=1
XB1R vbb s1 vbb vbb sg13_lv_pmos w=4u l=0.13u ng=1
XA1P vbb s1b vbb vbb sg13_lv_pmos w=24u l=0.13u ng=4
XB1P vbb s1b vbb vbb sg13_lv_pmos w=24u l=0.13u ng=4
XA1Q vbb s1b vbb 0 sg13_lv_nmos w=4u l=0.13u ng=1
XB1Q vbb s1b vbb 0 sg13_lv_nmos w=4u l=0.13u ng=1
* pd: rsb_bias XPH, XSW, XCLN, XCLB, XCLR and rsb_ota XPD; pdb: rsb_bias XCLS, XCLP and rsb_ota XPU
XPH vdd pd vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XSW vbb pd 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XCLN vbb pd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XCLB vbb pd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XCLR vbb pd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XPD vbb pd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XCLS vbb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCLP vbb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPU vbb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* rail selectors from ip/rsb_mux.sp, channel ends at their dc levels
XMUX vbt vbt vbb vbb vbt vbt vbb vbb m0 m0b m1 m1b vbt vbt vbb vbb vbb vdd 0 rsb_mux
.tran 5p 5n
.control
run
meas tran q_s2 integ i(Vs2) from=0.5n to=4n
meas tran q_s2b integ i(Vs2b) from=0.5n to=4n
meas tran q_s1 integ i(Vs1) from=0.5n to=4n
meas tran q_s1b integ i(Vs1b) from=0.5n to=4n
meas tran q_pd integ i(Vpd) from=0.5n to=4n
meas tran q_pdb integ i(Vpdb) from=0.5n to=4n
meas tran q_m0 integ i(Vm0) from=0.5n to=4n
meas tran q_m0b integ i(Vm0b) from=0.5n to=4n
meas tran q_m1 integ i(Vm1) from=0.5n to=4n
meas tran q_m1b integ i(Vm1b) from=0.5n to=4n
echo "load s2 \$&q_s2 s2b \$&q_s2b s1 \$&q_s1 s1b \$&q_s1b pd \$&q_pd pdb \$&q_pdb m0 \$&q_m0 m0b \$&q_m0b m1 \$&q_m1 m1b \$&q_m1b"
.endc
.end
EOD

# charge of each output
(cd "$W" && ngspice -b gate_load.sp >ngspice.log 2>&1) || { cat "$W/ngspice.log" >&2; exit 1; }
line=$(grep '^load ' "$W/ngspice.log") || { echo "gate_load: no result in $W/ngspice.log" >&2; exit 1; }
# a rising output's source delivers negative current into the gates (ngspice's sign), a falling one positive
echo "$line" | awk '{ if (NF != 21) { print "gate_load: " NF - 1 " fields in the result, expected 20" > "/dev/stderr"; exit 1 }
    for (i = 2; i < NF; i += 2) { q = $(i + 1);
        if (q !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "gate_load: no charge for " $i > "/dev/stderr"; exit 1 }
        if (q < 0) q = -q; printf "%-4s %6.1f fF\n", $i, q / 1.2 * 1e15 } }'
