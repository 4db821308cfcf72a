#!/bin/sh
set -u
ROOT=$(pwd)
fail() { echo "flow: $*" >&2; exit 1; }

# tools and work folder
[ -f "$ROOT/flow/config.mk" ] || fail "run from the project's root (no flow/config.mk here)"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME is not the ORFS flow folder"
for t in make yosys openroad sta; do
    command -v "$t" >/dev/null 2>&1 || fail "$t is not installed"
done
if [ -n "${SIGNOFF_DIR:-}" ]; then W="$SIGNOFF_DIR/orfs"; else W="$ROOT/build/flow"; fi
rm -rf "$W" && mkdir -p "$W" || fail "cannot make $W"

PLAT="$FLOW_HOME/platforms/ihp-sg13g2"
R="$W/results/ihp-sg13g2/rsb_ctrl/base"
LOGS="$W/logs/ihp-sg13g2/rsb_ctrl/base"
REP="$W/reports/ihp-sg13g2/rsb_ctrl/base"

# output loads against the gates they drive
# the selectors' gates are read from ip/rsb_mux.sp, so a resized mux is measured again here
sh "$ROOT/flow/gate_load.sh" "$W/gate_load" >"$W/gate_load.txt" || fail "flow/gate_load.sh failed, files in $W/gate_load"
awk -v wire=25 -v outs="s1 s1b s2 s2b pd pdb m0 m0b m1 m1b" '
    FNR == NR { gates[$1] = $2; next }
    $1 == "set_load" { v = $2; line = $0; sub(/^[^[]*\[get_ports */, "", line); gsub(/[{}\]]/, "", line)
        n = split(line, ports, " "); for (i = 1; i <= n; i++) sdc[ports[i]] = v * 1000 }
    END { bad = 0; n = split(outs, names, " ")
        for (i = 1; i <= n; i++) { p = names[i]
            if (!(p in gates)) { print "flow: flow/gate_load.sh gave no charge for " p; bad = 1; continue }
            if (!(p in sdc)) { print "flow: output " p " has no set_load in flow/rsb_ctrl.sdc"; bad = 1; continue }
            printf "load %-4s %6.1f fF of gates, %4.0f fF in the SDC\n", p, gates[p], sdc[p]
            if (sdc[p] < gates[p] + wire) {
                printf "flow: raise the set_load of %s in flow/rsb_ctrl.sdc to at least %.0f fF\n", p, gates[p] + wire
                bad = 1 } }
        exit bad }' "$W/gate_load.txt" "$ROOT/flow/rsb_ctrl.sdc" \
    || fail "an output load in flow/rsb_ctrl.sdc is short of its gates and 25 fF of wiring"

# ORFS run
t0=$(date +%s)
timeout 540 make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$W" \
    NUM_CORES=2 >"$W/make.log" 2>&1
rc=$?
t1=$(date +%s)
if [ $rc -ne 0 ]; then
    tail -40 "$W/make.log" >&2
    fail "the ORFS flow failed ($rc; 124 is the 9 minute time-out), log in $W/make.log"
fi
echo "flow: ORFS ran in $((t1 - t0)) s"
for f in "$R/6_final.odb" "$R/6_final.v" "$R/6_final.spef" "$REP/5_route_drc.rpt" "$LOGS/5_2_route.json"; do
    [ -s "$f" ] || [ "$f" = "$REP/5_route_drc.rpt" -a -f "$f" ] || fail "missing $f"
done

# static timing
RSB_NETLIST="$R/6_final.v" RSB_SPEF="$R/6_final.spef" RSB_SDC="$ROOT/flow/rsb_ctrl.sdc" \
RSB_SLOW_LIB="$PLAT/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
RSB_FAST_LIB="$PLAT/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
    sta -no_init -exit "$ROOT/flow/sta.tcl" >"$W/sta.log" 2>&1
rc=$?
grep -E '^(corner|sta:)' "$W/sta.log"
[ $rc -eq 0 ] || fail "timing could not be judged ($rc), log in $W/sta.log"
setup=$(sed -n 's/^setup_slack_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$W/sta.log")
hold=$(sed -n 's/^hold_slack_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$W/sta.log")
[ -n "$setup" ] && [ "$(echo "$setup" | wc -l)" -eq 1 ] || fail "no setup slack in $W/sta.log"
[ -n "$hold" ] && [ "$(echo "$hold" | wc -l)" -eq 1 ] || fail "no hold slack in $W/sta.log"

# routing DRC and antennas
drc=$(sed -n 's/^[[:space:]]*"detailedroute__route__drc_errors": *\([0-9][0-9]*\),\{0,1\}$/\1/p' "$LOGS/5_2_route.json")
[ -n "$drc" ] && [ "$(echo "$drc" | wc -l)" -eq 1 ] || fail "no DRC count in $LOGS/5_2_route.json"
drc_rpt=$(grep -c 'violation type' "$REP/5_route_drc.rpt")
[ "$drc_rpt" -eq "$drc" ] || echo "flow: the DRC report lists $drc_rpt violations, the metric $drc; counting the larger"
[ "$drc_rpt" -gt "$drc" ] && drc=$drc_rpt
RSB_ODB="$R/6_final.odb" openroad -no_init -threads 2 -exit "$ROOT/flow/check.tcl" >"$W/check.log" 2>&1 \
    || { tail -20 "$W/check.log" >&2; fail "the antenna check failed, log in $W/check.log"; }
ant=$(sed -n 's/^antenna violations: \([0-9][0-9]*\) nets$/\1/p' "$W/check.log")
[ -n "$ant" ] || fail "no antenna count in $W/check.log"
cells=$(sed -n 's/^cells = \([0-9][0-9]*\)$/\1/p' "$W/check.log")
[ -n "$cells" ] || fail "no cell count in $W/check.log"
grep '^cell ' "$W/check.log"
echo "flow: detailed-route DRC $drc, antenna nets $ant"

# committed decoder netlist check
python3 "$ROOT/flow/rsb_ctrl_sp.py" "$W/rsb_ctrl.sp" --netlist "$R/6_final.v" \
    || fail "flow/rsb_ctrl_sp.py could not read $R/6_final.v"
if ! cmp -s "$W/rsb_ctrl.sp" "$ROOT/ip/rsb_ctrl.sp"; then
    diff "$ROOT/ip/rsb_ctrl.sp" "$W/rsb_ctrl.sp" >&2
    fail "ip/rsb_ctrl.sp is not the routed netlist: regenerate it (make flow, then python3 flow/rsb_ctrl_sp.py ip/rsb_ctrl.sp)"
fi
echo "flow: ip/rsb_ctrl.sp is the routed netlist's cells (flow/rsb_ctrl_sp.py, byte-equal)"

# sign-off figures
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + ant))"
echo "cells = $cells"
