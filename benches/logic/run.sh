#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
coefficients=$(realpath -e "${1:?usage: run.sh COEFFICIENT_TABLE}")
linear=$root/tests/cases/logic_linear_band.coef
listed=$root/tests/cases/logic_listed_misses.txt
work=${SIGNOFF_DIR:-$PWD}

iverilog -g2012 -o "$work/logic.vvp" \
  -D "TYPICAL_COEFFICIENTS=\"$coefficients\"" -D "LINEAR_COEFFICIENTS=\"$linear\"" \
  -D "LISTED_MISSES=\"$listed\"" \
  "$root/model/diaring_vco.sv" "$root/rtl/diaring_test.sv" "$root/benches/logic/diaring_logic_tb.sv"

# a run that stops before its closing figures fails, whatever vvp returns
vvp -n "$work/logic.vvp" | tee "$work/logic.log"
grep -q '^unknown_outputs = ' "$work/logic.log"
