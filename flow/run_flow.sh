#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run_flow.sh   fes_ctrl through OpenROAD and its gate netlist checked
# ----------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
out="${SIGNOFF_DIR:-build/flow}"
mkdir -p "$out"
out=$(cd "$out" && pwd)
work="$out/orfs"
results="$work/results/ihp-sg13g2/fes_ctrl/base"
logs="$work/logs/ihp-sg13g2/fes_ctrl/base"
reports="$work/reports/ihp-sg13g2/fes_ctrl/base"
cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

fail() {
    echo "run_flow.sh: $*" >&2
    exit 1
}

for tool in make yosys openroad iverilog vvp python3; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -d "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not a folder"
rm -rf "$work" "$out/gate"

# ---- synthesis to routing and the final database ----
"${orfs[@]}" synth floorplan place cts route "$logs/6_report.log" > "$out/flow.log" 2>&1 \
    || { tail -20 "$out/flow.log" >&2; fail "the flow stopped, see $out/flow.log"; }

# ---- binary state encoding kept ----
grep -q 'Executing FSM_DETECT' "$logs/1_2_yosys.log" || fail "synthesis log has no FSM pass"
if grep -q -e 'Found FSM state register' -e 'Extracting FSM' "$logs/1_2_yosys.log"; then
    fail "synthesis recoded the state register"
fi
python3 flow/flow_figures.py flops "$results/1_2_yosys.v" "$out/synth_flops.vh" > "$out/synth_flops.txt" \
    || fail "synthesised netlist lacks the binary state register"

# ---- worst slack of each corner on the routed block ----
FESCHOP_SLACK_REPORT="$reports/7_slack.rpt" "${orfs[@]}" run \
    RUN_SCRIPT="$root/flow/final_sta.tcl" RUN_LOG_NAME_STEM=7_slack > "$out/slack.log" 2>&1 \
    || fail "final timing stopped, see $out/slack.log"

# ---- gate netlist in Icarus ----
# Icarus 13 rejects ifnone on an edge-sensitive path, so the kit's model is
# copied without those zero-delay path lines.
mkdir -p "$out/gate"
sed '/^\s*ifnone\s*$/{N;d}' "$cells/sg13g2_stdcell.v" > "$out/gate/sg13g2_stdcell.v"
python3 flow/flow_figures.py flops "$results/6_final.v" "$out/gate/gate_flops.vh" > "$out/gate/flops.txt" \
    || fail "final netlist lacks the binary state register"
iverilog -g2012 -I "$out/gate" -o "$out/gate/fes_ctrl_gate_tb" flow/fes_ctrl_gate_tb.sv \
    "$results/6_final.v" "$out/gate/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$out/gate/build.log" 2>&1 \
    || { cat "$out/gate/build.log" >&2; fail "gate bench does not compile"; }
vvp -n "$out/gate/fes_ctrl_gate_tb" > "$out/gate/gate.log" || fail "gate bench stopped"

# ---- figures ----
figures=$(python3 flow/flow_figures.py figures "$reports/7_slack.rpt" "$logs/5_2_route.json" \
    "$reports/5_route_drc.rpt" "$out/gate/gate.log") || fail "a flow report is missing or garbled"
grep -h '^FAIL' "$out/gate/gate.log" | head -10 || true
cat "$out/gate/flops.txt"
echo "$figures"
