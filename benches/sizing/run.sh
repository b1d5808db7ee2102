#!/bin/bash
# ==============================================================================
# run.sh  sizing decks of tuvex__dff_tg_1 on its extracted netlist
# ==============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/sizing
python=${PYTHON:-.venv/bin/python}
rm -rf "$out"
mkdir -p "$out"
cd "$root"

# netlists: Magic's extraction, and the CDL with its devices as subcircuits
signoff extract signoff/tuvex.toml tuvex__dff_tg_1 --out "$out/extract" --to "$out" > "$out/extract.log"
cp "$out/tuvex__dff_tg_1.spice" "$out/flop.spice"
sed 's/^M/XM/' netlists/tuvex__dff_tg_1.cdl > "$out/schematic.spice"
cp benches/sizing/*.sp "$out"/

# corner models, written out of the kit's combined library or of LIBRARY
library=()
[ -n "${LIBRARY:-}" ] && library=(--library "$LIBRARY")
"$python" -m tuvex.spice.corners tt "$out/corner_tt.spice" "${library[@]}"
"$python" -m tuvex.spice.corners ss "$out/corner_ss.spice" "${library[@]}"

# one ngspice process a deck, one thread each
cd "$out"
bash "$root/benches/sizing/mk_leak.sh" tt > leak_tt.sp
bash "$root/benches/sizing/mk_leak.sh" ss > leak_ss.sp
ls *.sp | sed 's/\.sp$//' | xargs -P "${JOBS:-8}" -I{} sh -c 'ngspice -b {}.sp > {}.out 2>&1'

cd "$root"
"$python" -m tuvex.study.sizing "$out"
