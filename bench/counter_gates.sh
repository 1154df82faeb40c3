#!/usr/bin/env bash
# The routed counter (build/flow/pap_counter.v, made by make flow) on the kit's Verilog cell models,
# checked by the RTL's bench at K = 64
set -euo pipefail

cd "$(dirname "$0")/.."
build=build/counter_gates
netlist=build/flow/pap_counter.v
cells="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
mkdir -p "$build"

# TOOLS AND FILES
for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "counter_gates: $tool not found" >&2
        exit 1
    fi
done
for file in "$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
    if [ ! -f "$file" ]; then
        echo "counter_gates: $file not found (make flow writes the netlist)" >&2
        exit 1
    fi
done

# COMPILE AND RUN
# Icarus ignores the cell models' specify blocks (with a 'sorry' note for some), so the cells switch with no delay
iverilog -g2012 -Wall -DPAP_GATES -s pap_counter_gates_tb -o "$build/pap_counter_gates_tb.vvp" \
    "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" "$netlist" tb/pap_counter_tb.sv tb/pap_counter_gates_tb.sv \
    > "$build/compile.log" 2>&1 || { cat "$build/compile.log" >&2; exit 1; }
vvp -n "$build/pap_counter_gates_tb.vvp" > "$build/run.log"
cat "$build/run.log"

# FIGURES
for figure in failures unknown_outputs; do
    count=$(grep -cE "^$figure = [0-9]+$" "$build/run.log" || true)
    if [ "$count" -ne 1 ]; then
        echo "counter_gates: expected one '$figure' line, found $count" >&2
        exit 1
    fi
done
