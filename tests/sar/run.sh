#!/bin/bash
# trim SAR: lint, the self-checking bench around the path model, and the reset test (Icarus)
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:-$root/build/sar}
mkdir -p "$work"

verilator --lint-only -Wall rtl/aloteg_trim_sar.sv > "$work/lint.log" 2>&1 \
    || { cat "$work/lint.log" >&2; echo "sar: Verilator lint failed" >&2; exit 1; }

iverilog -g2012 -s sar_bench -o "$work/sar_bench" tests/sar/sar_bench.sv tests/sar/sar_tb.sv \
    model/aloteg_trim_path.sv rtl/aloteg_trim_sar.sv
iverilog -g2012 -s reset_tb -o "$work/reset_tb" tests/sar/reset_tb.sv rtl/aloteg_trim_sar.sv

# stdout carries only the figures; the benches' diagnostics go to stderr
vvp -n "$work/sar_bench"
vvp -n "$work/reset_tb"
