#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run_logic.sh   sequencer benches and reset test in Icarus
# ----------------------------------------------------------------------
set -euo pipefail
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/fes_ctrl_tb" rtl/fes_ctrl.sv benches/logic/fes_ctrl_tb.sv
iverilog -g2012 -Wall -o "$out/fes_ctrl_state_tb" rtl/fes_ctrl.sv benches/logic/fes_ctrl_state_tb.sv
iverilog -g2012 -Wall -o "$out/fes_ctrl_reset_tb" rtl/fes_ctrl.sv benches/logic/fes_ctrl_reset_tb.sv
vvp -n "$out/fes_ctrl_tb" > "$out/bench.log"
vvp -n "$out/fes_ctrl_state_tb" > "$out/state.log"
vvp -n "$out/fes_ctrl_reset_tb" > "$out/reset.log"

# A figure missing from a log is a failed run, never a zero.
bench_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/bench.log")
sequences=$(sed -n 's/^sequences = \([0-9][0-9]*\)$/\1/p' "$out/bench.log")
cycles=$(sed -n 's/^cycles = \([0-9][0-9]*\)$/\1/p' "$out/bench.log")
state_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/state.log")
state_cases=$(sed -n 's/^state_cases = \([0-9][0-9]*\)$/\1/p' "$out/state.log")
return_max=$(sed -n 's/^return_periods_max = \([0-9][0-9]*\)$/\1/p' "$out/state.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
for figure in "$bench_failures" "$sequences" "$cycles" "$state_failures" "$state_cases" "$return_max" "$unknown"; do
    [ -n "$figure" ] || { echo "run_logic.sh: a log lacks its figure" >&2; exit 1; }
done
[ "$sequences" -gt 0 ] || { echo "run_logic.sh: no test sequence ran" >&2; exit 1; }
[ "$cycles" -gt 0 ] || { echo "run_logic.sh: no CLK cycle was checked" >&2; exit 1; }
[ "$state_cases" -gt 0 ] || { echo "run_logic.sh: no state case ran" >&2; exit 1; }

grep -h '^FAIL' "$out/bench.log" "$out/state.log" | head -10 || true
echo "cycles = $cycles"
echo "sequences = $sequences"
echo "state_cases = $state_cases"
echo "return_periods_max = $return_max"
echo "failures = $((bench_failures + state_failures))"
echo "unknown_outputs = $unknown"
