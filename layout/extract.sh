#!/usr/bin/env bash
# ============================================================================
# extract.sh   Magic extraction of a drawn block and its finger merge
# ============================================================================
# The block's configuration names the merged netlist as its extracted view,
# which signoff checks before it extracts, so the extraction runs on a copy
# of the configuration without that entry. The copy is written under build/.
set -euo pipefail
cell=$1
python=${PYTHON:-python3}
mkdir -p build/merged
sed '/^\[\[cell\]\]$/,/^extracted/d' "signoff/$cell.toml" > "build/extract_$cell.toml"
signoff extract "build/extract_$cell.toml" "$cell"
"$python" -m lasquen.fingers "build/extracted/$cell.spice" "build/merged/$cell.spice"
