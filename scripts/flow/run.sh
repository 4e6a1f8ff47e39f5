#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    phase sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------------
# Usage: scripts/flow/run.sh [WORK]   (default $SIGNOFF_DIR/orfs)

set -euo pipefail

root=$(pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:?no work folder given}/orfs}")
orfs=(-f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
figures=$work/figures.txt

# Yosys's abc hangs on a long TMPDIR.
export TMPDIR=/tmp

fail() {
    echo "run.sh: $1" >&2
    exit 1
}

# Flow, from the RTL every time
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results "$figures"
if ! make "${orfs[@]}" > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    fail "the flow failed, see $work/flow.log"
fi
make "${orfs[@]}" vars > /dev/null 2>&1 || fail "make vars failed"

# Measurement
export FLOW_VARS=$work/objects/sky130hd/phase_sequencer/base/vars.tcl
export FLOW_FIGURES=$figures
if ! openroad -no_init -no_splash -threads 2 -exit "$root/scripts/flow/measure.tcl" > measure.log 2>&1; then
    tail -n 20 measure.log >&2
    fail "the measurement failed, see $work/measure.log"
fi

# Figures, each checked for a number
for name in setup_slack_ns hold_slack_ns violations; do
    grep -Eq "^$name = -?[0-9]+(\.[0-9]+)?$" "$figures" || fail "$name missing or unreadable in $figures"
done
cat "$figures"
