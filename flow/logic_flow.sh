#!/usr/bin/env bash
# logic_flow.sh -----------------------------------------------------------
# sar_ctrl through the stock ORFS flow, with its figures
# -------------------------------------------------------------------------
set -euo pipefail

fail() {
    echo "logic_flow: $*" >&2
    exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
netlist=$(realpath -e "${SIGNOFF_NETLIST:?no cell netlist in SIGNOFF_NETLIST}") \
    || fail "no netlist $SIGNOFF_NETLIST"
mkdir -p "${SIGNOFF_DIR:?no run folder in SIGNOFF_DIR}"
work=$(cd "$SIGNOFF_DIR" && pwd)/orfs
platform=$flow_home/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sar_ctrl/base
logs=$work/logs/ihp-sg13g2/sar_ctrl/base

cd "$root"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || fail "missing tool: $tool"
done
[ -f "$flow_home/Makefile" ] || fail "no ORFS in $flow_home"
rm -rf "$work"
mkdir -p "$work"

# -------------------------------------------------------------------------
# Constraints with the macro's loads
# -------------------------------------------------------------------------
python3 -m nyala_sar.flow_loads nyala_sar_analog \
    spice/nyala_sar_analog.spice "$netlist" > "$work/loads.sdc" \
    || fail "no output loads from $netlist"
cat flow/constraint.sdc "$work/loads.sdc" > "$work/constraint.sdc"

# -------------------------------------------------------------------------
# Stock flow, synthesis to final
# -------------------------------------------------------------------------
if ! (cd "$work" && make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        SDC_FILE="$work/constraint.sdc" NUM_CORES=2) > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
fi

# -------------------------------------------------------------------------
# Timing at the slow and fast corners, power at typical
# -------------------------------------------------------------------------
declare -A liberty=(
    [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
    [typical]=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
)
for corner in slow fast typical; do
    if ! FLOW_RESULTS=$results TIMING_CORNER=$corner TIMING_LIBERTY=${liberty[$corner]} \
            TIMING_SDC=$work/constraint.sdc \
            openroad -exit -no_init -no_splash -threads 1 flow/final_timing.tcl \
            > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        fail "OpenSTA stopped at the $corner corner"
    fi
done

python3 -m nyala_sar.flow_report "$logs/5_2_route.json" \
    "$work/timing_slow.log" "$work/timing_fast.log" "$work/timing_typical.log"
