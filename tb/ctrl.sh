#!/bin/sh
set -u
KIT_V="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
if [ -n "${SIGNOFF_DIR:-}" ]; then
    W="$SIGNOFF_DIR"; mkdir -p "$W" || exit 1
else
    W="build/ctrl_tb"; rm -rf "$W" && mkdir -p "$W" || exit 1
fi
fail() { echo "ctrl: $*" >&2; exit 1; }

# tools and kit models
for t in python3 iverilog vvp; do
    command -v "$t" >/dev/null 2>&1 || fail "$t is not installed"
done
[ -f "$KIT_V/sg13g2_udp.v" ] || fail "no $KIT_V/sg13g2_udp.v"

# gate level, compile and run
python3 tb/sp2v.py ip/rsb_ctrl.sp rsb_ctrl "$W/rsb_ctrl_gl.v" || fail "tb/sp2v.py could not read ip/rsb_ctrl.sp"
iverilog -g2012 -Wall -Wno-timescale -o "$W/rsb_ctrl_tb.vvp" -s rsb_ctrl_tb \
    rtl/rsb_ctrl.sv "$W/rsb_ctrl_gl.v" tb/rsb_ctrl_tb.sv "$KIT_V/sg13g2_udp.v" \
    >"$W/iverilog.log" 2>&1
rc=$?
cat "$W/iverilog.log" >&2
[ $rc -eq 0 ] || fail "iverilog failed ($rc), log in $W/iverilog.log"
vvp -n "$W/rsb_ctrl_tb.vvp" >"$W/vvp.log" 2>&1 || fail "vvp failed, log in $W/vvp.log"

# details, then each figure once
grep -E '^(rtl|gates|reset test|MISMATCH|UNKNOWN)' "$W/vvp.log"
grep -qx 'rsb_ctrl_tb done' "$W/vvp.log" || fail "the bench did not finish (log in $W/vvp.log)"
grep -q '^rtl: 32 vectors' "$W/vvp.log" || fail "the RTL was not checked on 32 vectors"
grep -q '^gates: 32 vectors' "$W/vvp.log" || fail "the gates were not checked on 32 vectors"
status=0
for f in failures x_outputs; do
    n=$(grep -cE "^$f = [0-9]+\$" "$W/vvp.log")
    [ "$n" -eq 1 ] || { echo "ctrl: $n lines '$f = N' in $W/vvp.log" >&2; status=1; continue; }
    grep -E "^$f = [0-9]+\$" "$W/vvp.log"
done
exit $status
