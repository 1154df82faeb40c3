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
iverilog -g2012 -Wall -o "$build/pap_counter_tb.vvp" rtl/pap_counter.sv tb/pap_counter_tb.sv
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
