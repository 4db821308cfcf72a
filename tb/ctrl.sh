#!/bin/sh
# The decoder's logic bench: rtl/rsb_ctrl.sv and the gate-level decoder of ip/rsb_ctrl.sp (the
# cells that every transistor bench simulates, on the kit's Verilog models) against the truth
# table in tb/rsb_ctrl_tb.sv, in Icarus Verilog. Run from the project's root:
#     sh tb/ctrl.sh        (make ctrl; sign-off's command bench "ctrl")
# Works in $SIGNOFF_DIR, or in build/ctrl_tb when it is unset. Prints the two figures
#     failures = N    output bits unlike the reference, RTL and gate level summed (exhaustive
#                     inputs, plus known-but-wrong bits in the reset test)
#     x_outputs = N   unknown (x or z) output bits in the reset test, RTL and gate level summed
# and exits non-zero if the netlist cannot be read, a compile or run fails, or a line is missing.
set -u
KIT_V="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
if [ -n "${SIGNOFF_DIR:-}" ]; then
    W="$SIGNOFF_DIR"; mkdir -p "$W" || exit 1
else
    W="build/ctrl_tb"; rm -rf "$W" && mkdir -p "$W" || exit 1
fi
fail() { echo "ctrl: $*" >&2; exit 1; }

for t in python3 iverilog vvp; do
    command -v "$t" >/dev/null 2>&1 || fail "$t is not installed"
done
[ -f "$KIT_V/sg13g2_udp.v" ] || fail "no $KIT_V/sg13g2_udp.v"

python3 tb/sp2v.py ip/rsb_ctrl.sp rsb_ctrl "$W/rsb_ctrl_gl.v" || fail "tb/sp2v.py could not read ip/rsb_ctrl.sp"
iverilog -g2012 -Wall -Wno-timescale -o "$W/rsb_ctrl_tb.vvp" -s rsb_ctrl_tb \
    rtl/rsb_ctrl.sv "$W/rsb_ctrl_gl.v" tb/rsb_ctrl_tb.sv "$KIT_V/sg13g2_udp.v" \
    >"$W/iverilog.log" 2>&1
rc=$?
cat "$W/iverilog.log" >&2
[ $rc -eq 0 ] || fail "iverilog failed ($rc), log in $W/iverilog.log"
vvp -n "$W/rsb_ctrl_tb.vvp" >"$W/vvp.log" 2>&1 || fail "vvp failed, log in $W/vvp.log"

# the detail lines (no equals sign) and then the two figures, each exactly once
grep -E '^(rtl|gates|reset test|MISMATCH|UNKNOWN)' "$W/vvp.log"
grep -qx 'rsb_ctrl_tb done' "$W/vvp.log" || fail "the bench did not finish (log in $W/vvp.log)"
grep -q '^rtl: 16 vectors' "$W/vvp.log" || fail "the RTL was not checked on 16 vectors"
grep -q '^gates: 16 vectors' "$W/vvp.log" || fail "the gates were not checked on 16 vectors"
status=0
for f in failures x_outputs; do
    n=$(grep -cE "^$f = [0-9]+\$" "$W/vvp.log")
    [ "$n" -eq 1 ] || { echo "ctrl: $n lines '$f = N' in $W/vvp.log" >&2; status=1; continue; }
    grep -E "^$f = [0-9]+\$" "$W/vvp.log"
done
exit $status
