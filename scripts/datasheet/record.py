#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# record.py    keeps a sign-off run's figures for the datasheet
# ------------------------------------------------------------------------------
"""Keeps the figures of a sign-off run in doc/runs/NAME and draws the
datasheet's curves again from its records. RUN is the folder of `signoff run
signoff/raktia.toml` (build/signoff/raktia of the checkout that ran it), CORE
that of `signoff run signoff/core.toml`, and each SCHEMATIC folder that of one
`signoff sim signoff/raktia.toml BENCH --schematic`."""

import argparse
import csv
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
LOGS   = ["run.log", "post.log", "command.log"]

# Benches whose printed figures the datasheet shows beyond the rows
PRINTED = ["model", "logic", "flow", "ranges"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def fail(message):
    sys.exit(f"record: {message}")


def printed(run):
    # Every "name = number" line that a bench printed, run by run
    lines = []
    spec = run / "spec"
    for bench in [spec / name for name in PRINTED]:
        if not bench.is_dir():
            fail(f"{bench}: no run folder")
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            for log in LOGS:
                path = folder / log
                if not path.is_file():
                    continue
                for text in path.read_text(errors="replace").splitlines():
                    match = FIGURE.match(text)
                    if match:
                        lines.append([bench.name, folder.name, match.group(1), match.group(2)])
    if not lines:
        fail(f"{spec}: no bench printed a figure")
    return lines


def commit_of(folder):
    result = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"{folder}: not inside a git checkout")
    return result.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--name", required=True)
    parser.add_argument("--run", type=Path, required=True)
    parser.add_argument("--core", type=Path, required=True)
    parser.add_argument("--description", required=True)
    parser.add_argument("--schematic-description", required=True)
    parser.add_argument("--schematic", type=Path, nargs="+", required=True)
    arguments = parser.parse_args()
    run, core = arguments.run, arguments.core

    needed = [run / "spec/values.csv", run / "spec/table.md", core / "spec/values.csv", core / "report.json"]
    needed += [folder / "spec/values.csv" for folder in arguments.schematic]
    for path in needed:
        if not path.is_file():
            fail(f"{path}: no such file")

    target = ROOT / "doc/runs" / arguments.name
    target.mkdir(parents=True, exist_ok=True)
    shutil.copy(run / "spec/values.csv", target / "values.csv")
    shutil.copy(run / "spec/table.md", target / "table.md")
    shutil.copy(core / "spec/values.csv", target / "core.csv")

    # Schematic runs, one bench each
    header = None
    merged = []
    for folder in arguments.schematic:
        with (folder / "spec/values.csv").open(newline="") as stream:
            rows = list(csv.reader(stream))
        header = header or rows[0]
        if rows[0] != header:
            fail(f"{folder}: values.csv has other columns")
        merged += rows[1:]
    with (target / "schematic.csv").open("w", newline="") as stream:
        csv.writer(stream).writerows([header] + merged)

    with (target / "printed.csv").open("w", newline="") as stream:
        csv.writer(stream).writerows([["bench", "run", "name", "value"]] + printed(run))

    # Drawn cells
    report = json.loads((core / "report.json").read_text())
    areas = {key: value for key, value in report.get("figures", {}).items() if key.endswith("area_um2")}
    if not areas:
        fail(f"{core / 'report.json'}: no cell areas")

    commit = commit_of(run)
    lines = ["# Written by scripts/datasheet/record.py",
             f'commit        = "{commit}"',
             f'run           = "{arguments.description}"',
             f'schematic_run = "{arguments.schematic_description}"',
             f'core_verdict  = "{report.get("verdict", "")}"',
             "", "[areas]"]
    lines += [f'{key.split(".")[0]:13s} = {value}' for key, value in sorted(areas.items())]
    (target / "run.toml").write_text("\n".join(lines) + "\n")

    # Curves of the same run
    plots = subprocess.run([sys.executable, str(ROOT / "scripts/plots/datasheet_plots.py"), str(run),
                            str(ROOT / "doc/figures"), f"sign-off run of {commit}"])
    if plots.returncode != 0:
        fail("the datasheet's curves could not be drawn")
    print(f"{target}: generated by scripts/datasheet/record.py from {run}")


if __name__ == "__main__":
    main()
