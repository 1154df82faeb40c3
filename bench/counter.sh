#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
build=build/counter
mkdir -p "$build"

# TOOLS
for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "counter: $tool not found" >&2
        exit 1
    fi
done

# COMPILE AND RUN
# the RTL instantiates the kit's clock gate; Icarus ignores the cell models' specify blocks
cells="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
for file in "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v"; do
    if [ ! -f "$file" ]; then
        echo "counter: $file not found" >&2
        exit 1
    fi
done
iverilog -g2012 -Wall -s pap_counter_tb -o "$build/pap_counter_tb.vvp" rtl/pap_counter.sv tb/pap_counter_tb.sv \
    "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" > "$build/compile.log" 2>&1 \
    || { cat "$build/compile.log" >&2; exit 1; }
vvp -n "$build/pap_counter_tb.vvp" > "$build/run.log"
cat "$build/run.log"

# FIGURES
for figure in failures unknown_outputs; do
    count=$(grep -cE "^$figure = [0-9]+$" "$build/run.log" || true)
    if [ "$count" -ne 1 ]; then
        echo "counter: expected one '$figure' line, found $count" >&2
        exit 1
    fi
done
