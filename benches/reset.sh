#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/reset}
mkdir -p "$work"
iverilog -g2012 -o "$work/tb_reset.vvp" -s tb_reset rtl/*.sv tests/rtl/tb_reset.sv
vvp -n "$work/tb_reset.vvp" | tee "$work/tb_reset.log"
grep -q "^unknown_outputs = [0-9]" "$work/tb_reset.log"
