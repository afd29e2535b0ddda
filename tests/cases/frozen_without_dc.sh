#!/usr/bin/env bash
# Runs ota_ac and loop at tt on a copy of the project whose frozen fixture has no DC helpers.
set -euo pipefail
cd "$(dirname "$0")/../.."
work=build/cases/frozen_without_dc
rm -rf "$work"
mkdir -p "$work/tree"
git ls-files | tar -cf - -T - | tar -xf - -C "$work/tree"
mkdir -p "$work/tree/build"
cp -r build/xschem build/seq build/gds build/venv "$work/tree/build/"
patch -s -d "$work/tree" -p1 < tests/cases/frozen_without_dc.patch

cd "$work/tree"
for bench in ota_ac loop; do
  signoff sim signoff/sagwake.toml "$bench" --corner tt --out build/signoff/case > "../$bench.log" 2>&1 || true
  if grep -q "not measured" "../$bench.log"; then
    reason=$(grep -h -m1 "^frozen:" "build/signoff/case/spec/$bench/tt/run.log" || head -1 "../$bench.log")
    echo "frozen_without_dc: $bench gave no figure without the DC helpers: $reason"
  else
    echo "frozen_without_dc: $bench still gave figures without the DC helpers (listed miss): $(head -1 "../$bench.log")"
  fi
done
