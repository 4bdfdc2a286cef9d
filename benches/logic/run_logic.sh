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
rrlen_rises=$(sed -n 's/^rrlen_rises = \([0-9][0-9]*\)$/\1/p' "$out/bench.log")
power_up_starts=$(sed -n 's/^power_up_sequence_starts = \([0-9][0-9]*\)$/\1/p' "$out/state.log")
power_up_most=$(sed -n 's/^power_up_sequences_max = \([0-9][0-9]*\)$/\1/p' "$out/state.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
reset_checks=$(sed -n 's/^reset_checks = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
for figure in "$bench_failures" "$sequences" "$cycles" "$rrlen_rises" "$state_failures" "$state_cases" \
              "$return_max" "$power_up_starts" "$power_up_most" "$unknown" "$reset_checks"; do
    [ -n "$figure" ] || { echo "run_logic.sh: a log lacks its figure" >&2; exit 1; }
done
[ "$sequences" -gt 0 ] || { echo "run_logic.sh: no test sequence ran" >&2; exit 1; }
[ "$cycles" -gt 0 ] || { echo "run_logic.sh: no CLK cycle was checked" >&2; exit 1; }
[ "$rrlen_rises" -gt 0 ] || { echo "run_logic.sh: RRLEN never rose" >&2; exit 1; }
[ "$state_cases" -gt 0 ] || { echo "run_logic.sh: no state case ran" >&2; exit 1; }
[ "$reset_checks" -gt 0 ] || { echo "run_logic.sh: the reset test checked nothing" >&2; exit 1; }

grep -h '^FAIL' "$out/bench.log" "$out/state.log" | head -10 || true
echo "cycles = $cycles"
echo "sequences = $sequences"
echo "rrlen_rises = $rrlen_rises"
echo "state_cases = $state_cases"
echo "return_periods_max = $return_max"
echo "power_up_sequence_starts = $power_up_starts"
echo "power_up_sequences_max = $power_up_most"
echo "reset_checks = $reset_checks"
echo "failures = $((bench_failures + state_failures))"
echo "unknown_outputs = $unknown"
