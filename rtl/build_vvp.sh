#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/rtl}
mkdir -p "$out"

# LOGIC ALONE
iverilog -g2012 -Wall -s trim_logic -o "$out/trim_logic.vvp" "$root"/rtl/*.sv

# LOGIC WITH THE TESTER
# ngspice runs one Icarus design at a time, so the search bench gets the tester
# and the logic under one top.
iverilog -g2012 -Wall -s search_top -o "$out/search_top.vvp" \
    "$root"/rtl/*.sv "$root/bench/tester.sv" "$root/bench/search_top.sv"
