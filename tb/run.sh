#!/usr/bin/env bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

rtl="rtl/sar_ctrl.sv rtl/sg13g2_lgcp_1.sv rtl/sg13g2_inv_1.sv"
model=tb/sar_adc_model.sv

for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "tb/run.sh: $tool not found" >&2
        exit 1
    fi
done

# BENCH AND FIGURE
# Every bench stops itself after a fixed number of clocks. Its log must hold
# exactly one figure line, and the FAIL lines are passed on to stderr.
run_bench() {
    local top=$1 figure=$2
    local log="$out/$top.log"

    if ! iverilog -g2012 -Wall -o "$out/$top.vvp" -s "$top" $rtl "$model" "tb/$top.sv"; then
        echo "tb/run.sh: $top does not compile" >&2
        exit 1
    fi

    if ! vvp -n "$out/$top.vvp" > "$log"; then
        echo "tb/run.sh: $top failed in vvp (see $log)" >&2
        exit 1
    fi

    grep '^FAIL' "$log" | head -n 20 >&2 || true

    local lines
    lines=$(grep -cE "^$figure = [0-9]+$" "$log" || true)
    if [ "$lines" != 1 ]; then
        echo "tb/run.sh: $top printed $lines lines of $figure, not one (see $log)" >&2
        exit 1
    fi
    grep -E "^$figure = [0-9]+$" "$log"
}

run_bench sar_ctrl_tb failures
run_bench sar_ctrl_reset_tb unknown_after_reset
