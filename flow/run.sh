#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh  ORFS flow and corner timing of the sequencer
# ----------------------------------------------------------------------------
fail() {
    echo "run.sh: $*" >&2
    exit 1
}

cd "$(dirname "$0")/.." || exit 1
root=$(pwd -P)
flow=$root/flow
rtl=$root/rtl/popsca_ctrl.sv
cores=${NUM_CORES:-2}
PYTHON_CELLS=${PYTHON:-python3}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the ORFS Makefile"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$rtl" ] || fail "no RTL at $rtl"

# ---------------------------------------------------------------- work folder
# The routed controller is built here and judged by the flow bench, which
# reads figures.txt (measure/flow.py).
work=$root/build/flow
[ -L "$work" ] && fail "$work is a link"

# A folder is cleared only if it carries the marker of an earlier run, to
# avoid deleting files of another origin.
if [ -d "$work" ] && [ -n "$(ls -A "$work")" ]; then
    [ -f "$work/.popsca_flow" ] || fail "$work holds files of another origin"
    find "$work" -mindepth 1 -delete || fail "cannot clear $work"
fi
mkdir -p "$work" || exit 1
touch "$work/.popsca_flow"

# The sources of the figures, whose hashes the flow bench compares with the
# project's files before it reports them
sources="rtl/popsca_ctrl.sv flow/run.sh flow/config.mk flow/constraint.sdc flow/fastroute.tcl
flow/tracks.tcl flow/timing.tcl flow/power_tb.sv flow/cell_models.py"
(cd "$root" && sha256sum $sources) > "$work/sources.sha256" || fail "cannot hash the sources"

# ---------------------------------------------------------------- flow
# yosys-abc hangs under a long TMPDIR. The flow's make is kept out of the
# job server of a make that runs this script.
start=$(date +%s)
TMPDIR=/tmp env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" RTL_FILE="$rtl" \
    NUM_CORES="$cores" > "$work/flow.log" 2>&1 \
    || fail "the flow stopped; see $work/flow.log"
echo "flow took $(( $(date +%s) - start )) s" >&2

results=$work/results/ihp-sg13g2/popsca_ctrl/base
logs=$work/logs/ihp-sg13g2/popsca_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef"; do
    [ -f "$file" ] || fail "the flow left no $file"
done

# ---------------------------------------------------------------- route
routed=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$routed" ] || fail "no violation count in $logs/5_2_route.log"

# ---------------------------------------------------------------- activity
# The routed netlist runs in Icarus on a functional copy of the kit's cell
# models through the window of the whole-channel run's power average, and
# the typical session reads the switching activity from its dump.
$PYTHON_CELLS "$flow/cell_models.py" "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog" "$work/cells.v" \
    || fail "cannot write the functional cell models"
iverilog -g2012 -o "$work/power_tb.vvp" "$work/cells.v" "$results/6_final.v" "$flow/power_tb.sv" \
    > "$work/power_tb.log" 2>&1 || fail "the workload does not compile; see $work/power_tb.log"
vvp -n "$work/power_tb.vvp" +vcd="$work/power.vcd" >> "$work/power_tb.log" 2>&1 \
    || fail "the workload failed; see $work/power_tb.log"
grep -q '^workload = passed$' "$work/power_tb.log" || fail "the workload did not pass; see $work/power_tb.log"

# ---------------------------------------------------------------- timing
# The typical session also gives the power, the cell count and a DRC and
# antenna check of the final database.
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast typ; do
    case $corner in
        slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib scale=1.12 ;;
        fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib scale=0.88 ;;
        typ)  liberty=$lib/sg13g2_stdcell_typ_1p20V_25C.lib   scale=1 ;;
    esac
    TIMING_CORNER=$corner TIMING_LIB=$liberty TIMING_CAP_SCALE=$scale \
    TIMING_RESULTS=$results TIMING_SDC=$flow/constraint.sdc TIMING_WORK=$work TIMING_VCD=$work/power.vcd \
        openroad -no_init -exit -threads 1 "$flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
        || fail "the $corner timing session stopped; see $work/timing_$corner.log"
done

value() {
    found=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)\$/\1/p" "$work/timing_$2.log" | tail -n 1)
    [ -n "$found" ] || fail "no $1 in $work/timing_$2.log"
    echo "$found"
}

setup_slow=$(value setup_slack_slow_ns slow) || exit 1
hold_slow=$(value hold_slack_slow_ns slow) || exit 1
setup_fast=$(value setup_slack_fast_ns fast) || exit 1
hold_fast=$(value hold_slack_fast_ns fast) || exit 1
derate_slow=$(value derate_slow_pct slow) || exit 1
derate_fast=$(value derate_fast_pct fast) || exit 1
period_slow=$(value period_slow_ns slow) || exit 1
period_fast=$(value period_fast_ns fast) || exit 1
power=$(value logic_power_mw typ) || exit 1
cells=$(value cells typ) || exit 1
final=$(value route_violations typ) || exit 1
gates=$(value clock_gates typ) || exit 1

# ---------------------------------------------------------------- figures
{
    echo "setup_slack_slow_ns = $setup_slow"
    echo "hold_slack_slow_ns = $hold_slow"
    echo "setup_slack_fast_ns = $setup_fast"
    echo "hold_slack_fast_ns = $hold_fast"
    echo "route_violations = $(( routed > final ? routed : final ))"
    echo "derate_pct = $(awk "BEGIN { print ($derate_slow < $derate_fast) ? $derate_slow : $derate_fast }")"
    echo "period_ns = $(awk "BEGIN { print ($period_slow > $period_fast) ? $period_slow : $period_fast }")"
    echo "cells = $cells"
    echo "clock_gates = $gates"
    echo "logic_power_mw = $power"
} > "$work/figures.tmp" || fail "cannot write the figures"
mv "$work/figures.tmp" "$work/figures.txt" || exit 1
cat "$work/figures.txt"
