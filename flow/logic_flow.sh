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
for tool in make yosys openroad sta ngspice iverilog vvp klayout python3; do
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
# Timing at the slow and fast corners
# -------------------------------------------------------------------------
declare -A liberty=(
    [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
    [stock]=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    [corrected]=$work/sg13g2_stdcell_typ_1p20V_25C_corrected.lib
)
for corner in slow fast; do
    if ! FLOW_RESULTS=$results TIMING_CORNER=$corner TIMING_LIBERTY=${liberty[$corner]} \
            TIMING_SDC=$work/constraint.sdc \
            openroad -exit -no_init -no_splash -threads 1 flow/final_timing.tcl \
            > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        fail "OpenSTA stopped at the $corner corner"
    fi
done

# -------------------------------------------------------------------------
# Register tables and the register's clock energy in ngspice
# -------------------------------------------------------------------------
python3 -m nyala_sar.liberty_copy "${liberty[stock]}" "${liberty[corrected]}" \
    > "$work/liberty_copy.log" || fail "no corrected copy of the typical Liberty"

for tables in stock corrected; do
    if ! REGISTER_LIBERTY=${liberty[$tables]} REGISTER_TABLES=$tables \
            REGISTER_NETLIST=$root/flow/one_register.v \
            sta -no_init -no_splash -exit -threads 1 flow/register_power.tcl \
            > "$work/register_$tables.log" 2>&1; then
        tail -n 20 "$work/register_$tables.log" >&2
        fail "OpenSTA stopped on the one-register case with the $tables tables"
    fi
done

# The kit's .spiceinit finds the models and loads the PSP OSDI through
# PDK_ROOT and PDK, which may name another kit in this shell.
mkdir -p "$work/register_energy"
if ! (cd "$work/register_energy" && PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2 \
        SPICE_USERINIT_DIR=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice \
        ngspice -b "$root/benches/register_energy.sp") > "$work/register_energy.log" 2>&1; then
    tail -n 20 "$work/register_energy.log" >&2
    fail "ngspice stopped on benches/register_energy.sp"
fi

# -------------------------------------------------------------------------
# Activity of the routed netlist, power at typical
# -------------------------------------------------------------------------
python3 -m nyala_sar.flow_activity "$results/6_final.v" "$work/activity" \
    > "$work/activity.log" || fail "no activity from the routed netlist"

declare -A period=([fast]=31.25 [low_noise]=125.0)
for mode in fast low_noise; do
    for tables in stock corrected; do
        if ! FLOW_RESULTS=$results POWER_LIBERTY=${liberty[$tables]} POWER_TABLES=$tables \
                POWER_MODE=$mode POWER_PERIOD_NS=${period[$mode]} TIMING_SDC=$work/constraint.sdc \
                POWER_VCD=$work/activity/activity_$mode.vcd POWER_SCOPE=logic_activity/ctrl \
                openroad -exit -no_init -no_splash -threads 1 flow/final_power.tcl \
                > "$work/power_${mode}_$tables.log" 2>&1; then
            tail -n 20 "$work/power_${mode}_$tables.log" >&2
            fail "OpenSTA stopped on the $mode activity with the $tables tables"
        fi
    done
done

python3 -m nyala_sar.flow_report "$logs/5_2_route.json" "$work"
