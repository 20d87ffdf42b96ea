#!/bin/sh
# ----------------------------------------------------------------------------
# build.sh  compile the sequencer for ngspice d_cosim
# ----------------------------------------------------------------------------
set -e
cd "$(dirname "$0")/.."
mkdir -p build/rtl

iverilog -g2012 -s popsca_ctrl_cosim -o build/rtl/popsca_ctrl.vvp rtl/popsca_ctrl.sv rtl/popsca_ctrl_cosim.sv
