#!/usr/bin/env bash
# Calibration logic bench and reset test
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

# build and run the self-checking bench in Verilator
echo "building the Verilator bench"
verilator --binary --timing -Wall -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-SYNCASYNCNET \
  --top-module cal_ctrl_tb -Mdir "$work/obj" \
  "$root/tb/cal_ctrl_tb.sv" "$root/rtl/cal_ctrl.sv" > "$work/verilator.log" 2>&1
"$work/obj/Vcal_ctrl_tb" > "$work/bench.log" 2>&1
grep -E 'FAIL|^up ' "$work/bench.log" || true
failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$work/bench.log")
[ -n "$failures" ] || { echo "the bench printed no failure count"; exit 1; }

# run the reset test in Icarus
echo "running the Icarus reset test"
iverilog -g2012 -o "$work/reset_tb" "$root/tb/cal_ctrl_reset_tb.sv" "$root/rtl/cal_ctrl.sv"
vvp -n "$work/reset_tb" > "$work/reset.log" 2>&1
unknown=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$work/reset.log")
[ -n "$unknown" ] || { echo "the reset test printed no count"; exit 1; }

echo "failures = $failures"
echo "unknown_outputs = $unknown"
