#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# cosim_check.sh    offset bench in a clone under capitals
# ------------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)

fail() {
  echo "cosim_check: FAIL: $*" >&2
  exit 1
}

# ------------------------------------------------------------------------------
# Clone
# ------------------------------------------------------------------------------
# ngspice lowercases sim_args, so only a path with capitals shows whether the
# .vvp is reached by a name of its own
parent=$(mktemp -d "${TMPDIR:-/tmp}/CosimCheck.XXXXXX")
trap 'rm -rf "$parent"' EXIT
clone="$parent/Raktia"
git clone -q "$root" "$clone"
cd "$clone"
make setup > "$parent/setup.log" 2>&1 || { tail -n 20 "$parent/setup.log" >&2; fail "make setup"; }
export PATH="$clone/build/venv/bin:$PATH"

runs=build/signoff/raktia.sim.offset/spec/offset/tt
offset_tt() {
  signoff sim signoff/raktia.toml offset --corner tt --samples 0 -j 1 > "$parent/offset.log" 2>&1
}

# ------------------------------------------------------------------------------
# Offset bench and logic check with the .vvp
# ------------------------------------------------------------------------------
start=$(date +%s)
offset_tt || { cat "$parent/offset.log" >&2; fail "offset bench at tt"; }
echo "cosim_check: offset bench at tt in $(( $(date +%s) - start )) s"
cat "$runs/post.log"

python3 - "$runs/post.log" <<'EOF' || fail "offset figures out of range"
import re
import sys

text = open(sys.argv[1]).read()
figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
gain, offset = figures.get("gain_mohm"), figures.get("offset_pa")
if gain is None or offset is None:
    sys.exit("cosim_check: no gain_mohm or offset_pa line")
if not (40 < gain < 60 and abs(offset) < 100):
    sys.exit(f"cosim_check: gain {gain} MOhm, offset {offset} pA")
EOF

python3 tests/logic/check_spice.py --cosim > "$parent/check.log" 2>&1 \
  || { cat "$parent/check.log" >&2; fail "check_spice.py --cosim"; }
tail -n 1 "$parent/check.log"

# ------------------------------------------------------------------------------
# Both without the .vvp
# ------------------------------------------------------------------------------
rm build/logic/offset_sequencer.vvp
if offset_tt && grep -q '^offset_pa = ' "$runs/post.log" 2>/dev/null; then
  fail "the offset bench gave figures without the .vvp"
fi
echo "cosim_check: offset bench without the .vvp fails: $(grep -m 1 -i 'offset_sequencer.vvp\|cosim' "$parent/offset.log" || tail -n 1 "$parent/offset.log")"

if python3 tests/logic/check_spice.py --cosim > "$parent/check.log" 2>&1; then
  fail "check_spice.py --cosim passed without the .vvp"
fi
echo "cosim_check: check_spice.py --cosim without the .vvp fails: $(tail -n 1 "$parent/check.log")"
echo "cosim_check: PASS"
