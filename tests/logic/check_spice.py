#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# check_spice.py    transistor-level edge check of the phase sequencer
# ------------------------------------------------------------------------------

import argparse
import os
import shutil
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from raktia import cosim  # noqa: E402

DECK     = ROOT / "tests/logic/phase_sequencer_tb.spice"
NETLIST  = ROOT / "build/logic/phase_sequencer.spice"
RUN_DIR  = ROOT / "build/logic/check"

# The offset bench runs the RTL through d_cosim in place of the netlist; the
# same table and edge times hold for it, and its levels in the operating point
COSIM_DECK    = ROOT / "tests/logic/offset_sequencer_tb.spice"
COSIM_VVP     = ROOT / "build/logic/offset_sequencer.vvp"
COSIM_RUN_DIR = ROOT / "build/logic/check_cosim"

VDD       = 1.8
T_STOP    = 74e-6
T_RELEASE = 2e-6
T_FIRST   = 0.5e-6
T_CLOCK   = 1e-6
TOLERANCE = 50e-9
TIMEOUT   = 600

SIGNALS = ["rst", "clamp", "sample", "valid", "over"]

# Range codes and trip, as the decks drive them
RANGE_CODES = [(0.0, 2), (10.75e-6, 1), (30.75e-6, 0), (60.75e-6, 3)]
TRIP_HIGH   = [(12.75e-6, 18.75e-6), (55.75e-6, 59.75e-6), (63.75e-6, 67.75e-6)]

# Frame table per range, code 3 running as 0: length, then the first and last
# cycle of each phase
#      length  rst      clamp     sample    valid
FRAMES = {
    0: (16, (0, 4),  (5, 6),   (6, 14),  (0, 4)),
    1: (32, (0, 12), (13, 14), (14, 30), (0, 4)),
    2: (16, (0, 8),  (9, 10),  (10, 14), (0, 4)),
}
SHAPES = {0: 0, 1: 1, 2: 2, 3: 0}

RESET_LEVELS = {"rst": 1, "clamp": 0, "sample": 0, "valid": 0, "over": 0}


def fail(message):
    print(f"check_spice: FAIL: {message}", file=sys.stderr)
    sys.exit(1)


# Reference model
def code_at(t):
    return [code for start, code in RANGE_CODES if start <= t][-1]


def trip_at(t):
    return int(any(start <= t < end for start, end in TRIP_HIGH))


def levels(shape, cycle, converted, over):
    _, *windows = FRAMES[shape]
    out = {name: int(first <= cycle <= last)
           for name, (first, last) in zip(SIGNALS[:4], windows)}
    out["valid"] &= converted
    out["over"] = over
    return out


def states():
    """Levels from the release and from every clock edge after it.

    The time from the release to the first edge is cycle 0 of frame 0, and the
    range is taken at that edge and at every frame's start.
    """
    found = [(0.0, dict(RESET_LEVELS))]
    shape = None
    cycle = 0
    converted = over = 0
    clock = T_FIRST
    while clock < T_STOP:
        if clock > T_RELEASE:
            taken = SHAPES[code_at(clock)]
            if shape is None:
                shape, cycle = taken, 1
            elif cycle == FRAMES[shape][0] - 1:
                over = trip_at(clock)
                converted = int(taken == shape)
                shape, cycle = taken, 0
            else:
                cycle += 1
            found.append((clock, levels(shape, cycle, converted, over)))
        clock += T_CLOCK
    return found


def expected_edges():
    edges = {name: [] for name in SIGNALS}
    timeline = states()
    for (_, previous), (clock, current) in zip(timeline, timeline[1:]):
        if clock >= T_STOP - 0.2e-6:
            break
        for name in SIGNALS:
            if current[name] != previous[name]:
                edges[name].append((clock, "rise" if current[name] else "fall"))
    return edges


def expected_level(t):
    return [current for clock, current in states() if clock <= t][-1]


# Waveform helpers
def crossings(times, values):
    threshold = VDD / 2
    found = []
    for i in range(1, len(times)):
        low, high = values[i - 1], values[i]
        if (low < threshold) != (high < threshold):
            t = times[i - 1] + (threshold - low) * (times[i] - times[i - 1]) / (high - low)
            found.append((t, "rise" if high > low else "fall"))
    return found


def value_at(times, values, t):
    for i in range(1, len(times)):
        if times[i] >= t:
            span = times[i] - times[i - 1]
            weight = (t - times[i - 1]) / span if span > 0 else 1.0
            return values[i - 1] + weight * (values[i] - values[i - 1])
    return values[-1]


def run_ngspice(netlist, run_dir, template=DECK):
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        fail("ngspice not found")
    if not netlist.is_file():
        fail(f"{netlist} not found, run the logic build first")
    model = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not model.is_file():
        fail(f"{model} not found")

    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in ("phases.txt", "ngspice.log"):
        (run_dir / stale).unlink(missing_ok=True)

    deck = template.read_text()

    # ngspice lowercases the sim_args path, so the .vvp is copied into the run
    # folder under a lowercase name and named from there
    if "@VVP@" in deck:
        vvp = run_dir / netlist.name.lower()
        shutil.copyfile(netlist, vvp)
        deck = deck.replace("@VVP@", vvp.name)

    deck = deck.replace("@PDK_ROOT@", os.environ["PDK_ROOT"])
    deck = deck.replace("@NETLIST@", str(netlist))
    deck = deck.replace("@DATA@", "phases.txt")
    (run_dir / "phase_sequencer_tb.spice").write_text(deck)

    # The kit models need HSPICE compatibility, set before the deck is parsed
    (run_dir / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    start = time.monotonic()
    result = cosim.run_ngspice(["ngspice", "-b", "phase_sequencer_tb.spice"],
                               run_dir, run_dir / "ngspice.log", TIMEOUT)
    elapsed = time.monotonic() - start
    print(f"ngspice run time: {elapsed:.1f} s")

    if result.failure:
        fail(f"the co-simulation did not load ({result.failure}), see {run_dir}/ngspice.log")
    if result.timed_out:
        fail(f"ngspice did not finish within {TIMEOUT} s")
    if result.returncode != 0:
        fail(f"ngspice exited with code {result.returncode}, see {run_dir}/ngspice.log")
    log = result.log.lower()
    for marker in ("timestep too small", "simulation interrupted", "fatal", "error:"):
        if marker in log:
            fail(f"ngspice reported '{marker}', see {run_dir}/ngspice.log")
    return run_dir / "phases.txt"


def read_data(path):
    if not path.is_file():
        fail(f"{path} was not written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    columns = {name: [] for name in header}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            continue
        for name, field in zip(header, fields):
            columns[name].append(float(field))
    times = columns.get("time", [])
    if len(times) < 1000 or times[-1] < T_STOP * 0.999:
        fail(f"transient stopped early at {times[-1] if times else 0:.3e} s")
    waves = {}
    for name in SIGNALS:
        key = f"v({name})"
        if key not in columns:
            fail(f"{key} missing from {path}")
        waves[name] = columns[key]
    return times, waves


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=Path, help="netlist, or .vvp with --cosim")
    parser.add_argument("--run-dir", type=Path)
    parser.add_argument("--cosim", action="store_true",
                        help="check the offset bench's d_cosim sequencer instead")
    args = parser.parse_args()
    if args.cosim:
        netlist, run_dir, template = COSIM_VVP, COSIM_RUN_DIR, COSIM_DECK
    else:
        netlist, run_dir, template = NETLIST, RUN_DIR, DECK
    netlist = args.netlist or netlist
    run_dir = args.run_dir or run_dir

    times, waves = read_data(run_ngspice(netlist.resolve(), run_dir.resolve(), template))
    expected = expected_edges()
    problems = []

    # Edge times
    for name in SIGNALS:
        found = crossings(times, waves[name])
        want = expected[name]
        for index in range(max(len(found), len(want))):
            got = found[index] if index < len(found) else None
            ref = want[index] if index < len(want) else None
            if got is None:
                problems.append(f"{name}: missing {ref[1]} at {ref[0] * 1e6:.3f} us")
            elif ref is None:
                problems.append(f"{name}: extra {got[1]} at {got[0] * 1e6:.3f} us")
            elif got[1] != ref[1] or abs(got[0] - ref[0]) > TOLERANCE:
                problems.append(f"{name}: {got[1]} at {got[0] * 1e6:.3f} us, "
                                f"expected {ref[1]} at {ref[0] * 1e6:.3f} us")
            else:
                print(f"{name:7s}{got[1]:5s}{got[0] * 1e6:9.3f} us  "
                      f"({(got[0] - ref[0]) * 1e9:+.1f} ns)")

    # Levels at mid-cycle, reset included
    cycles = int((T_STOP - T_FIRST) / T_CLOCK)
    probes = [0.0, 1.0e-6] + [T_FIRST + (n + 0.5) * T_CLOCK for n in range(1, cycles)]
    for t in probes:
        want = expected_level(t)
        for name in SIGNALS:
            level = value_at(times, waves[name], t)
            target = VDD * want[name]
            if abs(level - target) > 0.1 * VDD:
                problems.append(f"{name}: {level:.3f} V at {t * 1e6:.2f} us, "
                                f"expected {target:.1f} V")

    if problems:
        for problem in problems:
            print(f"check_spice: {problem}", file=sys.stderr)
        fail(f"{len(problems)} mismatches")
    print(f"check_spice: PASS ({sum(len(edges) for edges in expected.values())} edges, "
          f"{len(probes)} level probes)")


if __name__ == "__main__":
    main()
