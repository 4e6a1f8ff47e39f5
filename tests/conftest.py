# ------------------------------------------------------------------------------
# conftest.py    raw file writer and synthetic bench records
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from raktia import frames

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent
EDGE  = 10e-9


# ------------------------------------------------------------------------------
# Raw file writer
# ------------------------------------------------------------------------------

def _kind(name):
    lower = name.lower()
    if lower in ("time", "frequency"):
        return lower
    if lower.startswith("i(") or lower.endswith("#branch"):
        return "current"
    if lower.startswith("v("):
        return "voltage"
    return "notype"


def write_raw(path, vectors, plot="Transient Analysis"):
    """Write vectors (name to array, scale first) as an ngspice binary raw file."""
    names = list(vectors)
    columns = [np.atleast_1d(np.asarray(vectors[name])) for name in names]
    points = len(columns[0])
    is_complex = any(np.iscomplexobj(column) for column in columns)

    header = [
        "Title: * synthetic record",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45",
        f"Plotname: {plot}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{_kind(name)}" for index, name in enumerate(names)]
    header.append("Binary:")

    if is_complex:
        table = np.empty((points, 2 * len(names)), dtype="<f8")
        for index, column in enumerate(columns):
            table[:, 2 * index] = np.real(column)
            table[:, 2 * index + 1] = np.imag(column)
    else:
        table = np.column_stack(columns).astype("<f8")

    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode("ascii"))
        handle.write(table.tobytes())
    return path


# ------------------------------------------------------------------------------
# Transient waveforms
# ------------------------------------------------------------------------------

def staircase(timing, levels, end, update_cycle=frames.HOLD_CYCLE, first=None):
    """Held output that takes levels[f] at update_cycle of frame f."""
    times = [0.0]
    values = [levels[0] if first is None else first]
    for frame, level in enumerate(levels):
        when = timing.cycle_start(frame, update_cycle)
        if when + EDGE >= end:
            break
        times += [when, when + EDGE]
        values += [values[-1], level]
    times.append(end)
    values.append(values[-1])
    return np.array(times), np.array(values)


def time_grid(end, *breakpoints, seed=7):
    """Uneven time points holding every breakpoint of the waveforms."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.05e-6, 0.4e-6, int(end / 0.05e-6) + 2)
    grid = np.cumsum(np.concatenate(([0.0], steps)))
    grid = grid[grid < end]
    return np.unique(np.concatenate([grid, [end], *breakpoints]))


def on_grid(grid, wave):
    return np.interp(grid, *wave)


# ------------------------------------------------------------------------------
# Channel and offset records
# ------------------------------------------------------------------------------

CHANNEL_CURRENTS_NA = [0, -6, -4, -2, 0, 2, 4, 6]
MID                 = 0.9


def channel_levels(gain_mohm, currents_na=CHANNEL_CURRENTS_NA):
    return [MID - gain_mohm * current * 1e-3 for current in currents_na]


def supply_current(timing, end):
    """10 uA static and 20 uA more in cycles 2 to 5 of every frame."""
    times = [0.0]
    values = [-10e-6]
    frame = 0
    while timing.cycle_start(frame, 6) + EDGE < end:
        rise = timing.cycle_start(frame, 2)
        fall = timing.cycle_start(frame, 6)
        times += [rise, rise + EDGE, fall, fall + EDGE]
        values += [-10e-6, -30e-6, -30e-6, -10e-6]
        frame += 1
    times.append(end)
    values.append(-10e-6)
    return np.array(times), np.array(values)


def integrator_ramp(timing, end, settle_mv):
    """v1 of every frame: vref in reset, then a ramp from vpre at cycle 5 that
    sits settle_mv off its line at cycle 7 and joins it at cycle 8."""
    times = [0.0]
    values = [0.6]
    frame = 0
    while timing.cycle_start(frame, 16) <= end:
        start = timing.cycle_start(frame, 5)
        first = timing.cycle_start(frame, 7)
        joined = timing.cycle_start(frame, 8)
        stop = timing.cycle_start(frame, 16)
        slope = (-1) ** frame * 0.04e6
        line = lambda t: 0.85 + slope * (t - start)
        times += [start - EDGE, start, first, joined, stop - EDGE]
        values += [0.6, line(start) + settle_mv * 1e-3, line(first) + settle_mv * 1e-3,
                   line(joined), line(stop - EDGE)]
        frame += 1
    return np.array(times), np.array(values)


def sample_phase(timing, end, vdd, frames_run=None, delay=4e-9):
    """sample from the sequencer: high in cycles 6 to 14 of every frame, or
    only of the first frames_run frames."""
    edges = timing.sample_edges(end)
    if frames_run is not None:
        edges = edges[:2 * frames_run]
    times = [0.0]
    values = [0.0]
    for index, edge in enumerate(edges):
        if edge + delay + EDGE >= end:
            break
        times += [edge + delay, edge + delay + EDGE]
        values += [values[-1], 0.0 if index % 2 else vdd]
    times.append(end)
    values.append(values[-1])
    return np.array(times), np.array(values)


def transient_record(path, timing, out_levels, clamp=MID, end=None, update_cycle=frames.HOLD_CYCLE,
                     first=None, scale=1.0, drop=(), vdd=1.8, current_name="i(vdd)", settle_mv=0.5,
                     clamp_bump=0.0, frames_run=None):
    if end is None:
        end = timing.read_time(len(out_levels) - 1) + 3e-6
    out = staircase(timing, out_levels, end, update_cycle, first)
    current = supply_current(timing, end)
    v1 = integrator_ramp(timing, end, settle_mv)
    bump = supply_current(timing, end)
    sample = sample_phase(timing, end, vdd, frames_run)
    grid = time_grid(end, out[0], current[0], v1[0], sample[0])

    vectors = {
        "time":      grid,
        "v(out)":    on_grid(grid, out) * scale,
        "v(vclamp)": clamp + clamp_bump * (on_grid(grid, bump) + 10e-6) / -20e-6,
        "v(vdd)":    np.full(grid.size, vdd),
        current_name: on_grid(grid, current),
        "v(xdut.xfront.v1)": on_grid(grid, v1),
        "v(sample)": on_grid(grid, sample),
    }
    for name in drop:
        del vectors[name]
    return write_raw(path, vectors)


# ------------------------------------------------------------------------------
# OTA records
# ------------------------------------------------------------------------------

def ota_records(folder, gains, hysteresis=0.0, window=(0.40, 1.30), levels=(0.42, 0.85, 1.28)):
    """Point sweeps at three levels and slow sweeps up and down of the DC loop."""
    sweep = np.linspace(-0.5e-3, 0.5e-3, 11)
    for point, gain, level in zip(("lo", "mid", "hi"), gains, levels):
        v_inn = 0.6 + sweep / 2
        v_inp = np.full(sweep.size, 0.6) - sweep / 2
        difference = v_inn - v_inp
        v_out = level - 0.5 * np.tanh(gain * difference / 0.5)
        write_raw(folder / f"ota_{point}.raw",
                  {"v(v-sweep)": sweep, "v(out)": v_out, "v(inn)": v_inn, "v(inp)": v_inp},
                  plot="DC transfer characteristic")

    # 1000 inside the window and 100 outside it, inverting; the slow sweep is a
    # transient that ramps the shift up and back down, with held ends
    shift = np.arange(-0.25, 0.75 + 1e-9, 0.005)
    out = 0.6 + shift
    gain = np.where((out >= window[0]) & (out <= window[1]), 1000.0, 100.0)
    inn = 0.6 - np.concatenate(([0.0], np.cumsum(np.diff(out) / gain[1:])))
    inn -= np.interp(0.85, out, inn) - 0.6
    down = inn + hysteresis * ((out > 0.7) & (out < 1.0))
    ramp = np.concatenate((shift[:1], shift, shift[-1:], shift[::-1]))
    v_out = np.concatenate((out[:1], out, out[-1:], out[::-1]))
    v_inn = np.concatenate((inn[:1], inn, down[-1:], down[::-1]))
    time = np.arange(ramp.size) * 1e-4
    write_raw(folder / "ota_sweep.raw", {"time": time, "v(out)": v_out, "v(inn)": v_inn})
    write_raw(folder / "ota_cin.raw", {"frequency": np.array([1e6 + 0j]), "c_in": np.array([170e-15 + 0j]),
                                       "c_mim": np.array([139e-15 + 0j])}, plot="AC Analysis")


def ota_expected_gain(gain):
    # Slope of the tanh record by the same central difference
    step = 0.1e-3
    return 0.5 * (np.tanh(gain * step / 0.5) - np.tanh(-gain * step / 0.5)) / (2 * step)


# ------------------------------------------------------------------------------
# Probe records
# ------------------------------------------------------------------------------

def probe_records(folder, loop, frequency, loop_gain, probe="vtian", node="v(x)"):
    """Probe runs of a loop with unit impedance on both sides of the probe."""
    forward = 2 * loop_gain
    divisor = 2 + forward
    voltage_run = {"frequency": frequency.astype(complex),
                   node: (forward + 1) / divisor, f"i({probe})": -1 / divisor}
    current_run = {"frequency": frequency.astype(complex),
                   node: 1 / divisor, f"i({probe})": 1 / divisor}
    write_raw(folder / f"stability_{loop}_v.raw", voltage_run, plot="AC Analysis")
    write_raw(folder / f"stability_{loop}_i.raw", current_run, plot="AC Analysis")


# ------------------------------------------------------------------------------
# Runners
# ------------------------------------------------------------------------------

def run_ngspice(deck, folder):
    """Run one deck in folder. A missing ngspice fails the test."""
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    result = subprocess.run([executable, "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, f"ngspice failed on {deck}: {result.stderr[-400:]}"


def ngspice_log(folder, name="run.log", line=""):
    """An ngspice log of a run, with one more line where one is given."""
    text = ["", "Circuit: * run at tt, 1.8 v, 27 c", line,
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    path = Path(folder) / name
    path.write_text("\n".join(text))
    return path


def run_module(bench, folder):
    """Run a bench module as the sign-off tool does and return its result."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, "-m", f"raktia.{bench}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures_of(text):
    result = {}
    for line in text.splitlines():
        if "=" in line:
            name, value = line.split("=")
            result[name.strip()] = float(value)
    return result


@pytest.fixture
def records():
    """This module, so that tests reach the helpers without importing conftest."""
    return sys.modules[__name__]
