# Icarus steps shared by the logic benches; sourced, not run

# Compile and simulate TOP from the given sources into $build/TOP.log
run_icarus() {
  local top=$1
  shift
  echo "compiling $top"
  iverilog -g2012 -o "$build/$top.vvp" -s "$top" "$@"
  echo "running $top"
  vvp -n "$build/$top.vvp" > "$build/$top.log"
  cat "$build/$top.log"
}

# Refuse a log without each named count, so that a missing figure never reads as zero
require_counts() {
  local log=$1
  shift
  for name in "$@"; do
    if ! grep -Eq "^$name = [0-9]+$" "$log"; then
      echo "$log has no $name" >&2
      exit 1
    fi
  done
}

# Print the CPU time of this shell's children; times must run in this shell, not a pipe
print_cpu_seconds() {
  times > "$build/cpu.times"
  tail -n 1 "$build/cpu.times" | awk '{
    total = 0
    for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
    printf "cpu_s = %.3f\n", total
  }'
}
