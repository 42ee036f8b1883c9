#!/usr/bin/env bash
# Encoder from RTL to routed layout on sky130hd, then timing at the slow and fast corners
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}/orfs")
orfs=(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# Fresh run folder
rm -rf "$work"
mkdir -p "$work"

# Flow
# abc hangs in some shells with a long TMPDIR, so it gets /tmp.
if ! TMPDIR=/tmp "${orfs[@]}" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "error: the flow failed, log in $work/flow.log" >&2
    exit 1
fi

# Timing, one corner loaded at a time, from the flow's own Liberty lists
results=$work/results/sky130hd/encoder/base
for corner in slow fast; do
    liberty=$("${orfs[@]}" "print-${corner^^}_LIB_FILES" | sed -n 's/^[A-Z_]*: *//p')
    if ! LIBERTY=$liberty ODB=$results/6_final.odb SPEF=$results/6_final.spef \
            SDC=$root/flow/constraint.sdc REPORT=$work/timing_$corner.txt \
            openroad -no_init -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "error: timing at the $corner corner failed" >&2
        exit 1
    fi
done

# Figures
python3 -m measure.encoder_flow "$work"
