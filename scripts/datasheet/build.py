#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# build.py    writes doc/datasheet.md from recorded sign-off runs
# ------------------------------------------------------------------------------
"""Usage: python3 scripts/datasheet/build.py RECORD [DATASHEET]

RECORD is a folder under doc/runs that scripts/datasheet/record.py wrote."""

import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
CONFIGS = [ROOT / "signoff/raktia.limits.toml", ROOT / "signoff/raktia.toml"]
CORNERS = ["tt", "ss_0C", "ss_0C_lowcap", "ff_70C"]


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Recorded figures
# ------------------------------------------------------------------------------

def rows():
    found = []
    for index, path in enumerate(CONFIGS):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            found.append({**row, "own": index > 0})
    if not found:
        raise DatasheetError("no [[spec]] rows in the configuration")
    return found


def values(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    table = defaultdict(list)
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values.csv of signoff")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: value {line['value']!r} of {line['row']} is not a number") from None
            corner = line["where"].split()[0] if line["where"] else ""
            table[(line["row"], corner)].append((line["where"], value, line["netlist"]))
    return table


def worst(row, entries):
    # Several values at a corner: samples or temperatures. Every one must hold,
    # so the one nearest its limit stands for the corner.
    numbers = [value for _, value, _ in entries]
    if "max" in row:
        return max(numbers)
    return min(numbers)


def cell(row, table, corner):
    entries = table.get((row["name"], corner))
    if not entries:
        return "-"
    if row.get("statistic"):
        # mean - 3 sigma and mean + 3 sigma at each temperature
        spans = defaultdict(list)
        for where, value, _ in entries:
            spans[where].append(value)
        parts = []
        for where, numbers in spans.items():
            match = re.search(r"temp=(-?[0-9.]+)", where)
            label = f"{match.group(1)} C: " if match else ""
            parts.append(f"{label}{min(numbers):.1f} to {max(numbers):.1f}")
        return "<br>".join(parts)
    return f"{worst(row, entries):.4g}"


def limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return f"at most {row['max']:g} {unit}".strip()


def characteristics(extracted, schematic):
    lines = ["| Row | Limit | " + " | ".join(f"{corner} sch. | {corner} ext." for corner in CORNERS) + " |",
             "|---|---|" + "---|---|" * len(CORNERS)]
    for row in rows():
        about = row.get("about", row["name"])
        if row.get("stretch"):
            about += " (stretch, gates nothing)"
        if row["own"]:
            about += " (project row)"
        cells = []
        for corner in CORNERS:
            cells += [cell(row, schematic, corner), cell(row, extracted, corner)]
        lines.append(f"| {about} ({row['name']}) | {limit(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def printed(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    table = {}
    with path.open(newline="") as stream:
        for line in csv.DictReader(stream):
            table[(line["bench"], line["run"], line["name"])] = float(line["value"])
    return table


def figure(table, bench, run, name):
    key = (bench, run, name)
    if key not in table:
        raise DatasheetError(f"the record holds no {bench}.{name} of the run {run}")
    return table[key]


def model_table(figures):
    lines = ["| Corner | Model, MOhm | Transistors, MOhm | Difference, % | Model offset, pA | "
             "Transistor offset, pA | Model noise, pA |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        row = [figure(figures, "model", corner, name) for name in
               ("gain_mohm", "transistor_gain_mohm", "gain_error_pct", "offset_pa",
                "transistor_offset_pa", "inoise_pa")]
        lines.append(f"| {corner} | {row[0]:.2f} | {row[1]:.2f} | {row[2]:.2f} | {row[3]:.1f} | "
                     f"{row[4]:.1f} | {row[5]:.2f} |")
    return "\n".join(lines)


def logic_table(figures):
    entries = [("logic", "failures", "Mismatches of the self-checking bench", "{:.0f}"),
               ("logic", "unknown_outputs", "Outputs X or Z at any check", "{:.0f}"),
               ("flow", "setup_slack_ns", "Worst setup slack, ns", "{:.3f}"),
               ("flow", "hold_slack_ns", "Worst hold slack, ns", "{:.3f}"),
               ("flow", "violations", "Routing DRC and antenna violations", "{:.0f}")]
    lines = ["| Figure | Value |", "|---|---|"]
    for bench, name, about, form in entries:
        lines.append(f"| {about} ({bench}.{name}) | {form.format(figure(figures, bench, 'tt', name))} |")
    return "\n".join(lines)


RANGE_ROWS = {0: ("gain", "inl"), 1: ("gain_range1", "inl_range1"), 2: ("gain_range2", "inl_range2")}
RANGE_NAMES = {0: "", 1: "_r1", 2: "_r2"}


def extreme(table, name, corner, pick):
    entries = table.get((name, corner))
    if not entries:
        return None
    return pick(value for _, value, _ in entries)


def number(value, form):
    return "-" if value is None else form.format(value)


def ranges_table(extracted, figures):
    lines = ["| Range | Corner | Gain, model, MOhm | Gain, transistors, MOhm | INL, transistors, % | "
             "Noise, model, pA | Offset, model, pA |",
             "|---|---|---|---|---|---|---|"]
    for code, (gain_row, inl_row) in RANGE_ROWS.items():
        suffix = RANGE_NAMES[code]
        for corner in CORNERS:
            model = [figure(figures, "model", corner, name)
                     for name in (f"gain{suffix}_mohm", f"inoise{suffix}_pa", f"offset{suffix}_pa")]
            gain = extreme(extracted, gain_row, corner, min)
            inl = extreme(extracted, inl_row, corner, max)
            lines.append(f"| {code} | {corner} | {model[0]:.2f} | {number(gain, '{:.2f}')} | "
                         f"{number(inl, '{:.3f}')} | {model[1]:.2f} | {model[2]:+.1f} |")
    return "\n".join(lines)


def overrange_table(extracted):
    lines = ["| Corner | Upper trip, mV | Lower trip, mV | Upper fold onset, mV | Lower fold onset, mV |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        cells = []
        for name in ("trip_high", "trip_low"):
            low = extreme(extracted, name, corner, min)
            high = extreme(extracted, name, corner, max)
            cells.append("-" if low is None else f"{low:.1f} to {high:.1f}")
        for name in ("fold_high", "fold_low"):
            cells.append(number(extreme(extracted, name, corner, min), "{:.1f}"))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def inn_excursion(figures):
    parts = []
    for corner in CORNERS:
        low, high = (figure(figures, "ranges", corner, name) for name in ("inn_low_v", "inn_high_v"))
        parts.append(f"{low:.2f} to {high:.2f} V at {corner}")
    return ", ".join(parts)


CORE_ROWS = [("pm_reset_core", "Reset-loop phase margin, OTA and integrator", "deg", "{:.1f}"),
             ("a_s_sampler", "Attenuation a_s, CDS sampler", "V/V", "{:.4f}"),
             ("buffer_window", "Input window high edge, buffer", "V", "{:.3f}"),
             ("bias_settle", "vbn error at the first sample of frame 1, bias tree", "mV", "{:.3f}"),
             ("trip_high_core", "Trip level above vpre, overrange detector", "mV", "{:.1f}"),
             ("trip_low_core", "Trip level below vpre, overrange detector", "mV", "{:.1f}")]


def core_table(run, core):
    areas = run.get("areas", {})
    lines = [f"That run ended SIGNOFF {run['core_verdict']}, and its items are DRC (Magic and the kit's "
             f"KLayout deck), LVS and extraction of every cell, and one row of a bench on each cell alone.", "",
             "The table gives the area of each cell's bounding box.", "",
             "| Cell | Area, um2 |", "|---|---|"]
    for cell, area in areas.items():
        lines.append(f"| {cell} | {area:.0f} |")
    lines.append(f"| analog blocks, sum | {sum(areas.values()):.0f} |")
    corners = [corner for corner in CORNERS if any((name, corner) in core for name, *_ in CORE_ROWS)]
    lines += ["", "The table gives each cell's own row at the corners of signoff/core.toml (extracted).", "",
              "| Row | Unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for name, about, unit, form in CORE_ROWS:
        cells = [form.format(entries[0][1]) if (entries := core.get((name, corner))) else "-" for corner in corners]
        lines.append(f"| {about} ({name}) | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def build(record):
    record = Path(record)
    run = tomllib.loads((record / "run.toml").read_text())
    extracted = values(record / "values.csv")
    schematic = values(record / "schematic.csv")
    core = values(record / "core.csv")
    figures = printed(record / "printed.csv")
    text = (ROOT / "scripts/datasheet/datasheet.md.in").read_text()

    fields = {
        "commit": run["commit"],
        "run": run["run"],
        "schematic_run": run["schematic_run"],
        "record": record.resolve().relative_to(ROOT).as_posix(),
        "characteristics": characteristics(extracted, schematic),
        "model_table": model_table(figures),
        "logic_table": logic_table(figures),
        "core_table": core_table(run, core),
        "ranges_table": ranges_table(extracted, figures),
        "overrange_table": overrange_table(extracted),
        "inn_excursion": inn_excursion(figures),
    }
    try:
        return text.format(**fields)
    except KeyError as error:
        raise DatasheetError(f"the template asks for {error}, which the record does not hold") from None


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    target = Path(sys.argv[2]) if len(sys.argv) == 3 else ROOT / "doc/datasheet.md"
    try:
        target.write_text(build(sys.argv[1]))
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet: {error}")
    print(f"{target}: generated by scripts/datasheet/build.py from {sys.argv[1]}")


if __name__ == "__main__":
    main()
