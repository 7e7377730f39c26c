#!/bin/sh
set -eu
cd "$(dirname "$0")/.."

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

# COMPILE
iverilog -g2012 -o "$work/logic_bench.vvp" rtl/selkie_vernier_ctrl.sv \
  model/selkie_vernier_model.sv tb/selkie_vernier_ctrl_tb.sv
iverilog -g2012 -o "$work/logic_reset.vvp" rtl/selkie_vernier_ctrl.sv \
  tb/selkie_vernier_ctrl_reset_tb.sv

# RUN
# Each log is printed whole, so its failed checks come before its figure line.
status=0
for bench in logic_bench logic_reset; do
  vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1 || status=1
  cat "$work/$bench.log"
done

# FIGURES
[ "$(grep -c '^bench_failures = [0-9][0-9]*$' "$work/logic_bench.log")" = 1 ] || status=1
[ "$(grep -c '^reset_failures = [0-9][0-9]*$' "$work/logic_reset.log")" = 1 ] || status=1
exit $status
