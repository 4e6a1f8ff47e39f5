#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench_times.py    wall and CPU time of each bench of a sign-off run
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

# Times are read from the run folders: a run starts when its deck (or a command
# bench's command line) is written and ends with the last file it leaves. Every
# run is one ngspice thread, so its span is its CPU time as long as the runs do
# not outnumber the cores. The flow runs on two cores, so its span is about half
# its CPU time. The sign-off report gives only the time of the whole spec check.
STARTS = ["run.sp", "command.log.cmd"]


def run_span(folder):
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    if not starts:
        return None
    deck = starts[0]
    last = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return deck.stat().st_mtime, last


def main(spec_folder):
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        print(f"bench_times: {spec_folder} is not a folder", file=sys.stderr)
        return 1

    print(f"{'bench':12s} {'runs':>5s} {'wall s':>8s} {'CPU min':>8s}")
    minutes = 0.0
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        spans = [span for span in map(run_span, sorted(bench.iterdir())) if span]
        if not spans:
            print(f"bench_times: {bench.name} left no run", file=sys.stderr)
            return 1
        wall = max(end for _, end in spans) - min(start for start, _ in spans)
        total = sum(end - start for start, end in spans)
        minutes += total / 60
        print(f"{bench.name:12s} {len(spans):5d} {wall:8.0f} {total / 60:8.1f}")
    print(f"{'all benches':12s} {'':5s} {'':8s} {minutes:8.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1]))
