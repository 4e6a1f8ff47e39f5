#!/bin/sh
# ------------------------------------------------------------------------------
# run_bench.sh    phase sequencer bench in Icarus
# ------------------------------------------------------------------------------

set -e

out=${1:?usage: run_bench.sh OUTPUT_DIR}
mkdir -p "$out"

iverilog -g2012 -s phase_sequencer_tb -o "$out/phase_sequencer_tb.vvp" \
  benches/logic/phase_sequencer_tb.sv rtl/phase_sequencer.sv
status=0
vvp -n "$out/phase_sequencer_tb.vvp" > "$out/bench.log" 2>&1 || status=$?
cat "$out/bench.log"
if [ "$status" != 0 ]; then
  echo "run_bench.sh: vvp exited with code $status" >&2
  exit 1
fi

# A run that stops early leaves its figures out
for figure in failures unknown_outputs; do
  if [ "$(grep -c -E "^$figure = [0-9]+\$" "$out/bench.log")" != 1 ]; then
    echo "run_bench.sh: no single '$figure' line in $out/bench.log" >&2
    exit 1
  fi
done
