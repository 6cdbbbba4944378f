#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export NUM_CORES=${NUM_CORES:-2}

# every run starts afresh, so no report outlives the run that wrote it
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results

# The stock DRC deck asks for four threads. A copy runs it on one, because KLayout's DRC is
# run single-threaded on these machines.
deck=$work/sky130hd.lydrc
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
grep -q '^threads(1)$' "$deck"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    KLAYOUT_DRC_FILE="$deck" finish drc
