#!/bin/sh
# ----------------------------------------------------------------------------
# run_tb.sh  build and run the sequencer testbench in Icarus
# ----------------------------------------------------------------------------
set -e
cd "$(dirname "$0")/.."
mkdir -p build/tb

iverilog -g2012 -Wall -o build/tb/popsca_ctrl_tb.vvp rtl/popsca_ctrl.sv tb/popsca_ctrl_tb.sv
vvp -n build/tb/popsca_ctrl_tb.vvp | tee build/tb/popsca_ctrl_tb.log

# vvp returns 1 on $fatal, and a missing summary line also fails
grep -Eq '^[0-9]+ passed, 0 failed$' build/tb/popsca_ctrl_tb.log
