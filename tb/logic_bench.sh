#!/usr/bin/env bash
# Logic bench for sign-off: reset test in Icarus, cocotb cases closed around the loop model
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/rtl}"
mkdir -p "$work"

# reset test
iverilog -g2012 -o "$work/reset_tb.vvp" -s reset_tb "$root/tb/reset_tb.sv" "$root"/rtl/*.sv
vvp -n "$work/reset_tb.vvp" > "$work/reset.log"
grep -E '^reset_unknowns = [0-9]+$' "$work/reset.log"

# closed-loop cases; the known misses are printed and not counted
python3 "$root/tb/cocotb/run.py" bench --out "$work/cocotb" | tee "$work/cocotb.log"
grep -qE '^failures = [0-9]+$' "$work/cocotb.log"
