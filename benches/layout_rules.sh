#!/usr/bin/env bash
# ----------------------------------------------------------------------
# layout_rules.sh   own LU.b and wide-metal check on fes_ota
# ----------------------------------------------------------------------
set -euo pipefail
gds="${1:-build/layout/fes_ota.gds}"
top="${2:-fes_ota}"
python="${PYTHON_EXE:-python3}"

[ -f "$gds" ] || { echo "layout_rules.sh: no layout $gds, run make layout first" >&2; exit 1; }
"$python" layout/check_rules.py "$gds" "$top"
