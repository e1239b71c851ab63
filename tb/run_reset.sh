#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
out=build/reset_tb
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/reset_tb.vvp" rtl/guisca_ctrl.sv tb/reset_tb.sv
vvp -n "$out/reset_tb.vvp" | tee "$out/reset_tb.log"

# a run that ends without both figure lines is a failure
grep -q '^reset_checks = [1-9][0-9]*$' "$out/reset_tb.log"
grep -q '^reset_failures = 0$' "$out/reset_tb.log"
