#!/usr/bin/env bash
# pap_counter from RTL to routed layout with the stock OpenROAD-flow-scripts, then one corner at a time in OpenSTA
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
out=build/flow
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp

# FLOW
rm -rf "$out"
mkdir -p "$out/orfs"
start=$(date +%s)
# two threads: on 75 cells more threads only slow global placement down (over 20 s a step with 8 threads
# on a busy machine, under 1 s with 2), and the layout is then the same on a machine of 2 or 8 cores
if ! make -C "$out/orfs" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PAP_ROOT="$root" \
        NUM_CORES=2 finish > "$out/orfs.log" 2>&1; then
    tail -n 40 "$out/orfs.log" >&2
    echo "flow: ORFS failed, see $out/orfs.log" >&2
    exit 1
fi
results=$out/orfs/results/ihp-sg13g2/pap_counter/base
echo "flow: ORFS took $(( $(date +%s) - start )) s"

# ROUTED TIMING, ONE CORNER LOADED AT A TIME
for corner in slow fast; do
    FLOW_CORNER=$corner FLOW_RESULTS=$results FLOW_OUT=$out \
        openroad -exit -no_init -no_splash flow/sta.tcl > "$out/sta_$corner.log" 2>&1 \
        || { cat "$out/sta_$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
done

# FIGURES
python3 tools/flow_figures.py "$out" > "$out/figures.txt"
cat "$out/figures.txt"

# NETLISTS
# the routed netlist (no fill) for Icarus, and for ngspice on the kit's cell subcircuits with each net's routed
# wire capacitance; the cells' devices must be those that signoff's header loads (its cornerMOSlv.lib and
# cornerDIO.lib sections include these two files)
cp "$results/6_final.v" "$out/pap_counter.v"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
python3 tools/gate_spice.py "$out/pap_counter.v" \
    "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" "$out/pap_counter.spice" \
    --spef "$results/6_final.spef" --models "$models/sg13g2_moslv_mod.lib" "$models/diodes.lib"
touch "$out/flow.done"
echo "flow: done in $(( $(date +%s) - start )) s"
