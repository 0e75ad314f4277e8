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

puts "timer check_setup begin"
check_setup -verbose
puts "timer check_setup end"
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3
puts "timer setup_slack_ns [worst_slack -max]"
puts "timer hold_slack_ns [worst_slack -min]"

# CLOCK GATES
# The enable of each kit clock-gate cell is timed by its Liberty setup and hold
# checks against CLK. A gate whose enable has no timed path is reported by name.
set gates [get_cells -hierarchical -filter "ref_name == sg13g2_lgcp_1"]
puts "timer clock_gate_cells [llength $gates]"
foreach gate $gates {
    set enable [get_pins -of_objects $gate -filter "name == GATE"]
    report_checks -to $enable -path_delay min_max -digits 3
    foreach {delay key} {max gating_setup_slack_ns min gating_hold_slack_ns} {
        set ends [find_timing_paths -to $enable -path_delay $delay]
        if {[llength $ends] == 0} {
            puts "timer gating_untimed [get_full_name $enable]"
        } else {
            puts "timer $key [get_property [lindex $ends 0] slack]"
        }
    }
}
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
