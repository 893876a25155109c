#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs

fail() {
    echo "flow: $*" >&2
    exit 1
}

test -n "${FLOW_HOME:-}" || fail "FLOW_HOME is not set"
for tool in make openroad yosys klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# FLOW
# The flow's own output goes to flow.log, so that only the figures reach stdout.
rm -rf "$work"
mkdir -p "$work"
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish) > "$out/flow.log" 2>&1 || {
    tail -n 40 "$out/flow.log" >&2
    fail "the flow stopped, see $out/flow.log"
}
results=$work/results/ihp-sg13g2/nutrad_seq/base
logs=$work/logs/ihp-sg13g2/nutrad_seq/base
for file in 6_final.odb 6_final.spef 6_final.gds; do
    test -s "$results/$file" || fail "the flow wrote no $file"
done

# TIMING, ONE CORNER AT A TIME
declare -A liberty=(
    [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
    SEQ_CORNER=$corner SEQ_LIBERTY=$FLOW_HOME/platforms/ihp-sg13g2/lib/${liberty[$corner]} \
    SEQ_ODB=$results/6_final.odb SEQ_SPEF=$results/6_final.spef \
    SEQ_SDC_FILE=$root/flow/nutrad_seq.sdc \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/sta.tcl" \
        > "$out/sta_$corner.rpt" 2>&1 || fail "timing at $corner stopped, see $out/sta_$corner.rpt"
done

# FIGURES
python3 "$root/flow/figures.py" "$out/sta_slow.rpt" "$out/sta_fast.rpt" "$logs/5_2_route.json"
