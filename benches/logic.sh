#!/bin/sh
set -e
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"
iverilog -g2012 -o "$work/cal_sar_tb.vvp" tests/logic/cal_sar_tb.sv rtl/cal_sar.sv
exec vvp -n "$work/cal_sar_tb.vvp"
