#!/bin/sh
# ----------------------------------------------------------------------------
# reset.sh  Icarus reset test of the sequencer outputs
# ----------------------------------------------------------------------------
cd "$(dirname "$0")/.." || exit 1
mkdir -p build/tb || exit 1
log=build/tb/reset_test.log

iverilog -g2012 -o build/tb/reset_test.vvp rtl/popsca_ctrl.sv tb/reset_test.sv > "$log" 2>&1 || { cat "$log" >&2; exit 1; }
vvp -n build/tb/reset_test.vvp >> "$log" 2>&1 || { cat "$log" >&2; exit 1; }

unknown=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$log")
checked=$(sed -n 's/^outputs_checked = \([0-9]*\)$/\1/p' "$log")
wrong=$(sed -n 's/^wrong_reset_values = \([0-9]*\)$/\1/p' "$log")
[ -n "$unknown" ] && [ -n "$checked" ] && [ "$wrong" = 0 ] || { cat "$log" >&2; exit 1; }

echo "unknown_outputs = $unknown"
echo "outputs_checked = $checked"
