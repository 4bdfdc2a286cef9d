#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run_logic.sh   sequencer bench and reset test in Icarus
# ----------------------------------------------------------------------
set -euo pipefail
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/fes_ctrl_tb" rtl/fes_ctrl.sv benches/logic/fes_ctrl_tb.sv
iverilog -g2012 -Wall -o "$out/fes_ctrl_reset_tb" rtl/fes_ctrl.sv benches/logic/fes_ctrl_reset_tb.sv
vvp -n "$out/fes_ctrl_tb" > "$out/bench.log"
vvp -n "$out/fes_ctrl_reset_tb" > "$out/reset.log"

# A figure missing from a log is a failed run, never a zero.
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/bench.log")
sequences=$(sed -n 's/^sequences = \([0-9][0-9]*\)$/\1/p' "$out/bench.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
[ -n "$failures" ] && [ -n "$sequences" ] && [ -n "$unknown" ] || { echo "run_logic.sh: a log lacks its figure" >&2; exit 1; }
[ "$sequences" -gt 0 ] || { echo "run_logic.sh: no test sequence ran" >&2; exit 1; }

grep '^FAIL' "$out/bench.log" | head -10 || true
echo "sequences = $sequences"
echo "failures = $failures"
echo "unknown_outputs = $unknown"
