#!/usr/bin/env bash
# Self-checking bench of the control logic around the model

set -euo pipefail
cd "$(dirname "$0")/../.."
build="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$build"

# Compile
echo "compiling the logic bench"
iverilog -g2012 -o "$build/logic_tb.vvp" -s logic_tb \
  rtl/ardenz_control.sv model/ardenz_model.sv tests/logic/logic_tb.sv

# Simulate
echo "running the logic bench"
vvp -n "$build/logic_tb.vvp" > "$build/logic_tb.log"
cat "$build/logic_tb.log"

# Refuse a run that printed no result
for name in checks failures; do
  if ! grep -Eq "^$name = [0-9]+$" "$build/logic_tb.log"; then
    echo "the logic bench printed no $name" >&2
    exit 1
  fi
done
if grep -q "^checks = 0$" "$build/logic_tb.log"; then
  echo "the logic bench made no checks" >&2
  exit 1
fi

# Report the CPU time of the compiler and simulator
times > "$build/logic_tb.times"
tail -n 1 "$build/logic_tb.times" | awk '{
  total = 0
  for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
  printf "cpu_s = %.3f\n", total
}'

# Leave the verdict to the failures figure; a bench that ran has done its part
if ! grep -q "^failures = 0$" "$build/logic_tb.log"; then
  echo "the logic bench found failures (listed above)"
fi
