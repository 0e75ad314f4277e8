#!/usr/bin/env bash
set -euo pipefail

work=${FLOW_WORK:-build/flow}
results=$work/results/ihp-sg13g2/sar_ctrl/base
logs=$work/logs/ihp-sg13g2/sar_ctrl/base
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
out=${SIGNOFF_DIR:-build/flow_report}
mkdir -p "$out"

for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log" \
    "$liberty/sg13g2_stdcell_slow_1p08V_125C.lib" "$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib"; do
    if [[ ! -f $file ]]; then
        echo "flow report: missing $file (run 'make flow' first)" >&2
        exit 1
    fi
done

# TIMER SESSION
# One Liberty corner a session, because generated clock latency mixes corners
# when both are loaded. The nominal SPEF is read at both corners.
cat > "$out/timing.tcl" <<'TCL'
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3
puts "timer setup_slack_ns [worst_slack -max]"
puts "timer hold_slack_ns [worst_slack -min]"
puts "timer done"
TCL

declare -A corner_liberty=(
    [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
    if ! TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef \
        TIMING_SDC=flow/sar_ctrl.sdc TIMING_LIBERTY=$liberty/${corner_liberty[$corner]} \
        openroad -no_init -no_splash -exit "$out/timing.tcl" > "$out/timing_$corner.log" 2>&1; then
        echo "flow report: timer failed at $corner, see $out/timing_$corner.log" >&2
        exit 1
    fi
done

# FIGURES
route_json=()
[[ -f $logs/5_2_route.json ]] && route_json=(--route-json "$logs/5_2_route.json")
python3 flow/report.py --slow "$out/timing_slow.log" --fast "$out/timing_fast.log" \
    --route-log "$logs/5_2_route.log" "${route_json[@]}"
