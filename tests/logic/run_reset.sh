#!/usr/bin/env bash
# Control logic reset test in Icarus

set -euo pipefail
cd "$(dirname "$0")/../.."
build=build/logic
mkdir -p "$build"
source tests/logic/icarus.sh

run_icarus reset_tb rtl/ardenz_control.sv tests/logic/reset_tb.sv
require_counts "$build/reset_tb.log" unknown_outputs failures
print_cpu_seconds

# Fail on a broken sequence: EN high for other than 147 periods, or CLKA moving while EN is low
if ! grep -q "^failures = 0$" "$build/reset_tb.log"; then
  echo "the conversion sequence checks failed" >&2
  exit 1
fi
