#!/usr/bin/env bash
# ----------------------------------------------------------------------
# layout_rules.sh   own LU.b and wide-metal check on fes_ota
#
# Under signoff the cell measured is the one in $SIGNOFF_NETLIST: its
# first .subckt names the top cell, and the netlist must be an extraction,
# because a schematic has no layout to measure. By hand (make rules) the
# GDS and top cell are the arguments.
# ----------------------------------------------------------------------
set -euo pipefail
gds="${1:-build/layout/fes_ota.gds}"
top="${2:-fes_ota}"
python="${PYTHON_EXE:-python3}"

if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    [ -f "$SIGNOFF_NETLIST" ] || { echo "layout_rules.sh: no netlist $SIGNOFF_NETLIST" >&2; exit 1; }
    top=$(awk 'tolower($1) == ".subckt" { print $2; exit }' "$SIGNOFF_NETLIST")
    [ -n "$top" ] || { echo "layout_rules.sh: no .subckt in $SIGNOFF_NETLIST" >&2; exit 1; }
    grep -qi "^\* *$top, extracted" "$SIGNOFF_NETLIST" || {
        echo "layout_rules.sh: $top in $SIGNOFF_NETLIST is not extracted, so there is no layout to measure" >&2
        exit 1
    }
    gds="build/layout/$top.gds"
fi

[ -f "$gds" ] || { echo "layout_rules.sh: no layout $gds, run make layout first" >&2; exit 1; }
"$python" layout/check_rules.py "$gds" "$top"
