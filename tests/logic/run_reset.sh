#!/usr/bin/env bash
# Control logic reset test in Icarus

set -euo pipefail
cd "$(dirname "$0")/../.."
build=build/logic
mkdir -p "$build"

# Compile
echo "compiling the reset test"
iverilog -g2012 -o "$build/reset_tb.vvp" -s reset_tb \
  rtl/ardenz_control.sv tests/logic/reset_tb.sv

# Simulate
echo "running the reset test"
vvp -n "$build/reset_tb.vvp" > "$build/reset_tb.log"
cat "$build/reset_tb.log"

# Refuse a run that printed no result, so that a missing figure never reads as zero
for name in unknown_outputs failures; do
  if ! grep -Eq "^$name = [0-9]+$" "$build/reset_tb.log"; then
    echo "the reset test printed no $name" >&2
    exit 1
  fi
done

# Report the CPU time of the compiler and simulator
times > "$build/reset_tb.times"
tail -n 1 "$build/reset_tb.times" | awk '{
  total = 0
  for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
  printf "cpu_s = %.3f\n", total
}'

# Fail on a broken sequence: EN high for other than 147 periods, or CLKA moving while EN is low
if ! grep -q "^failures = 0$" "$build/reset_tb.log"; then
  echo "the conversion sequence checks failed" >&2
  exit 1
fi
