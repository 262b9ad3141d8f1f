#!/usr/bin/env bash
# Stock OpenROAD flow on agoria_ctrl: run.sh WORK_FOLDER
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
work="$(mkdir -p "${1:?work folder}" && cd "$1" && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
rm -rf "$work"/{rtl,results,logs,reports,objects}

# RTL as it stands at the start
mkdir -p "$work/rtl"
cp -p "$here"/../rtl/*.sv "$work/rtl/"
(cd "$work/rtl" && sha256sum *.sv) > "$work/rtl.sha256"

# Run-time DRC deck on one thread
# The platform's deck asks for four threads, more than the flow's share of the machine.
drc_deck="$work/sky130hd_one_thread.lydrc"
sed 's/^threads([0-9]*)/threads(1)/' "$flow_home/platforms/sky130hd/drc/sky130hd.lydrc" > "$drc_deck"
grep -q '^threads(1)$' "$drc_deck"

# Place and route, then DRC
# Up to global routing on one thread. Detailed routing, about 15 minutes on one thread, takes every
# core, since the flow starts late in sign-off. signoff sets OMP_NUM_THREADS=1 for its commands, and
# nproc follows that variable, so it is dropped for the count.
cores="$(env -u OMP_NUM_THREADS nproc)"
make -C "$flow_home" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=1 \
  AGORIA_RTL="$work/rtl" KLAYOUT_DRC_FILE="$drc_deck" grt
make -C "$flow_home" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
  AGORIA_RTL="$work/rtl" KLAYOUT_DRC_FILE="$drc_deck" finish drc
