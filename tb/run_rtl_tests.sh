#!/usr/bin/env bash
# Logic benches in Icarus: reset, tracking, and a short cocotb subset around the loop model
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/rtl

iverilog -g2012 -o build/rtl/reset_tb.vvp -s reset_tb tb/reset_tb.sv rtl/*.sv
vvp -n build/rtl/reset_tb.vvp | tee build/rtl/reset.log
grep -q '^reset_unknowns = 0$' build/rtl/reset.log

iverilog -g2012 -o build/rtl/track_tb.vvp -s track_tb tb/track_tb.sv rtl/*.sv
vvp -n build/rtl/track_tb.vvp | tee build/rtl/track.log
grep -qE '^[0-9]+ passed, 0 failed$' build/rtl/track.log

python3 tb/cocotb/run.py bench --subset quick --out build/rtl/cocotb | tee build/rtl/cocotb.log
grep -q '^failures = 0$' build/rtl/cocotb.log
