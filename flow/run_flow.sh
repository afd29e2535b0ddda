#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export TMPDIR=/tmp
work="$root/build/flow"
results="$work/results/ihp-sg13g2/sagwake_seq/base"
lib="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

# FLOW
# Each run starts clean, since ORFS does not remake a stage when only the configuration changed.
rm -rf "$work"
mkdir -p "$work/timing"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/sagwake_seq.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish > "$work/make.log" 2>&1; then
  tail -n 30 "$work/make.log" >&2
  echo "run_flow: the flow failed, see $work/make.log" >&2
  exit 1
fi

# TIMING, one corner's Liberty at a time
for corner in slow fast; do
  case $corner in
    slow) view=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) view=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! SAGWAKE_LIB="$lib/$view" SAGWAKE_ODB="$results/6_final.odb" SAGWAKE_SPEF="$results/6_final.spef" \
      SAGWAKE_SDC="$root/flow/sagwake_seq.sdc" \
      openroad -no_init -no_splash -threads 1 -exit "$root/flow/corner_timing.tcl" \
      > "$work/timing/$corner.rpt" 2>&1; then
    tail -n 30 "$work/timing/$corner.rpt" >&2
    echo "run_flow: timing at the $corner corner failed" >&2
    exit 1
  fi
done
echo "run_flow: done, reports in $work"
