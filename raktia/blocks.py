# ------------------------------------------------------------------------------
# blocks.py    model parameters from block runs at one corner
# ------------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from raktia import cosim, frames, noise, raw

ROOT  = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches/model"
CELLS = ROOT / "cells"

# Times of the sampler deck (benches/model/sampler.sp)
C2_STEP      = (0.45e-6, 1.95e-6, 0.1)
CLAMP_OPEN   = 5e-6
ISLAND_PULSE = (6.9e-6, 8.9e-6, 100e-15)
SAMPLER_STEP = (8.9e-6, 10.9e-6, 0.1)
SAMPLE_OPEN  = 11e-6
HOLD_PULSE   = (12.9e-6, 14.9e-6, 10e-15)
LAG_RAMP     = (17e-6, 19e-6, -0.075)
LAG_FRAMES   = [20e-6, 36e-6, 52e-6, 68e-6]
LAG_FIRST    = 3e-6
LAG_SECOND   = 11e-6
LAG_READ     = 15.5e-6
SETTLED      = 0.1e-6

# Times of the core deck (benches/model/core.sp), a frame from time 0
RST_FALL      = frames.RST_CYCLE * frames.CYCLE
FIRST_SAMPLE  = frames.CLAMP_CYCLE * frames.CYCLE
SECOND_SAMPLE = frames.HOLD_CYCLE * frames.CYCLE
DRIFT_STEP    = 0.01e-6
LEAK_FIT      = 2e-6

# Wire load estimates of cells/front.spice, hung on the nets that stand for
# them in each deck
WIRES = {
    "integrator": {"iin": "in"},
    "sampler":    {"v1": "in", "v3": "v3", "vclamp": "vclamp", "vbn": "vbn",
                   "clamp": "clamp", "sample": "sample", "out": "out"},
    "core":       {"iin": "inn", "vref": "vref", "v1": "v1", "vbn": "vbn", "vpre": "vpre",
                   "rst": "rst", "v3": "v3", "vclamp": "vclamp", "clamp": "clamp",
                   "sample": "sample"},
}

# The noise bench's own deck serves the model's noise densities
SHARED_DECKS = {"noise": ROOT / "benches/noise.sp"}

# Clipping: the OTA's output range ends where its gain falls to 20 dB, and the
# buffer's where its slope falls to half its value at vclamp. The model follows
# both DC curves to the ends of their runs, so their bending shows as INL, and
# a frame that leaves either range is counted as clipped.
OTA_FLOOR_DB  = 20.0
BUFFER_FOLLOW = 0.5


class RunError(raw.MeasureError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def wire_loads():
    loads = {}
    for line in (CELLS / "front.spice").read_text().splitlines():
        match = re.match(r"^cwire_\w+\s+(\S+)\s+vss\s+(\S+)\s*$", line)
        if match:
            loads[match.group(1)] = match.group(2)
    if not loads:
        raise RunError(f"{CELLS / 'front.spice'}: no wire loads found")
    return loads


def inline(path):
    # Subcircuits above the leaf cells (core, front) go into the deck as text;
    # the leaf cells come from the sign-off netlist.
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+cells/(\S+)\s*$", line, re.IGNORECASE)
        if match:
            lines += inline(CELLS / match.group(1))
        else:
            lines.append(line)
    return lines


def compose(name, folder, header, netlist):
    body = inline(SHARED_DECKS.get(name, DECKS / f"{name}.sp"))
    lines = [body[0], f".include {header}", f".include {netlist}"]
    loads = wire_loads()
    for net, node in WIRES.get(name, {}).items():
        lines.append(f"cwire_{net} {node} 0 {loads[net]}")
    lines += [cosim.localise(line.replace("$ROOT", str(ROOT)), folder) for line in body[1:]]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(name, folder, header, netlist):
    deck = compose(name, folder, header, netlist)
    path = folder / f"{name}.log"
    result = cosim.run_ngspice(["ngspice", "-b", deck.name], folder, path)
    if result.failure:
        raise cosim.CosimError(f"{path}: the co-simulation did not load ({result.failure})")
    log = result.log
    failed = [line for line in log.splitlines()
              if re.search(r"^\s*error|error:|doAnalyses|singular matrix|simulation aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit code {result.returncode}"
        raise RunError(f"{path}: ngspice failed ({detail})")
    return log


def echoed(log, name, path):
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise RunError(f"{path}: no single value of {name}")
    try:
        value = float(values[0])
    except ValueError:
        raise RunError(f"{path}: {name} is not a number ({values[0]})") from None
    if not np.isfinite(value):
        raise RunError(f"{path}: {name} is not finite")
    return value


def hold_capacitor(netlist):
    # The sampler's MIM from out to vss, with its nodes renamed for hold.sp
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "cds_sampler"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) >= 4 and "cap_mim" in words[3] and words[1:3] == ["out", "vss"]:
            return " ".join(["xhold", "top", "0"] + words[3:])
    raise RunError(f"{netlist}: no MIM from out to vss in cds_sampler")


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass
class Parameters:
    vdd: float
    kelvin: float
    c1: float
    c_in: float
    c2: float
    c_h: float
    c_p: float
    c_island: float
    c_hold: float
    a_s: float
    clamp_lag: float
    hold_lag: tuple
    clamp_injection: float
    sample_injection: float
    ota_out: np.ndarray
    ota_in: np.ndarray
    ota_range: tuple
    buffer_in: np.ndarray
    buffer_out: np.ndarray
    buffer_range: tuple
    a_b: float
    tau: float
    v1_first: float
    v1_drift: tuple
    v1_leak: float
    cds_noise: float
    hold_noise: float

    @property
    def vclamp(self):
        return 0.5 * self.vdd

    @property
    def beta(self):
        return self.c1 / (self.c1 + self.c_in)

    def ota_gain(self, v1):
        slope = np.gradient(self.ota_in, self.ota_out)
        return -1.0 / np.interp(v1, self.ota_out, slope)


def step_ratio(time, wave, window):
    before, after, size = window
    start, stop = raw.sample(time, wave, [before, after])
    return (stop - start) / size


def contiguous(mask, centre):
    # Edges of the run of True around index centre
    if not mask[centre]:
        raise RunError("the operating point itself lies outside the range")
    low = centre
    while low > 0 and mask[low - 1]:
        low -= 1
    high = centre
    while high < mask.size - 1 and mask[high + 1]:
        high += 1
    return low, high


def integrator(folder, header, netlist):
    log = simulate("integrator", folder, header, netlist)
    path = folder / "integrator.log"
    return echoed(log, "c1_ff", path) * 1e-15, echoed(log, "in_ff", path) * 1e-15


def ota(folder, header, netlist):
    log = simulate("ota", folder, header, netlist)
    record = raw.Record(folder / "ota.raw")
    out = record.real("v(out)")
    error = record.real("v(inn)") - record.real("v(inp)")
    if out.size < 50 or np.any(np.diff(out) <= 0):
        raise RunError(f"{record.path}: the output sweep is short or not increasing")
    gain = -1.0 / np.gradient(error, out)
    centre = int(np.argmin(np.abs(out - 0.85)))
    low, high = contiguous(gain >= 10 ** (OTA_FLOOR_DB / 20), centre)
    c_ota = echoed(log, "ota_in_ff", folder / "ota.log") * 1e-15
    return out, error, (out[low], out[high]), c_ota


def buffer(folder, header, netlist, vdd):
    simulate("buffer", folder, header, netlist)
    record = raw.Record(folder / "buffer.raw")
    v_in = record.real("v(in)")
    v_out = record.real("v(out)")
    slope = np.gradient(v_out, v_in)
    centre = int(np.argmin(np.abs(v_in - 0.5 * vdd)))

    low, high = contiguous(slope >= BUFFER_FOLLOW * slope[centre], centre)
    return v_in, v_out, (v_in[low], v_in[high]), float(slope[centre])


def sampler(folder, header, netlist):
    simulate("sampler", folder, header, netlist)
    record = raw.Record(folder / "sampler.raw")
    time = record.time(LAG_FRAMES[-1] + LAG_READ, "the read of the last frame")
    v3 = record.real("v(v3)")
    v_in = record.real("v(in)")
    clamp_current = record.real("i(vclsrc)")

    # C2 from the charge through the clamp reference while in steps
    start, stop, size = C2_STEP
    inside = (time >= start) & (time <= stop)
    c2 = float(np.trapezoid(clamp_current[inside], time[inside])) / size

    # Island and hold node from a known charge
    c_island = ISLAND_PULSE[2] / step_ratio(time, v3, ISLAND_PULSE[:2] + (1.0,))
    c_hold = HOLD_PULSE[2] / step_ratio(time, v3, HOLD_PULSE[:2] + (1.0,))

    # Transfer from v1 to v3 with clamp open and sample closed
    start, stop, _ = SAMPLER_STEP
    a_s = step_ratio(time, v3, (start, stop, 1.0)) / step_ratio(time, v_in, (start, stop, 1.0))

    # Switch injections, from the held level either side of each edge
    clamp_injection = float(np.diff(raw.sample(time, v3, [CLAMP_OPEN - SETTLED, ISLAND_PULSE[0]]))[0])
    sample_injection = float(np.diff(raw.sample(time, v3, [SAMPLE_OPEN - SETTLED, HOLD_PULSE[0]]))[0])

    # Lag through the clamp TG and the 10 kOhm reference on a ramp of v1
    start, stop, rise = LAG_RAMP
    slope = rise / (stop - start)
    before, after = raw.sample(time, v3, [start - SETTLED, stop])
    clamp_lag = (after - before) / slope

    # Frames on a ramp. What is left of the held level after the clamp and
    # sample terms lands as if the second sample were taken hold_lag late: the
    # buffer's bootstrapped input carries charge in proportion to its lag
    # behind v3, and it settles onto C_H alone once the sample opens. The lag
    # depends on where v3 is held, so it is kept against that level.
    v_clamp = record.real("v(vcs)")
    levels, hold_lags = [], []
    for start in LAG_FRAMES:
        first, second = raw.sample(time, v_in, [start + LAG_FIRST, start + LAG_SECOND])
        ramp = (second - first) / (LAG_SECOND - LAG_FIRST)
        held = raw.sample(time, v3 - v_clamp, start + LAG_READ)
        rest = (held - clamp_lag * ramp - clamp_injection - sample_injection
                - a_s * (second - first))
        levels.append(held)
        hold_lags.append(rest / (a_s * ramp))
    order = np.argsort(levels)
    hold_lag = (np.asarray(levels)[order], np.asarray(hold_lags)[order])

    for name, value in (("C2", c2), ("C2 + C_H + C_p", c_island), ("C_H + C_p on v3", c_hold)):
        if not 0 < value < 1e-9:
            raise RunError(f"{record.path}: {name} reads {value:.3g} F")
    return c2, c_island, c_hold, a_s, clamp_lag, hold_lag, clamp_injection, sample_injection


def hold(folder, header, netlist):
    (folder / "hold_capacitor.spice").write_text(hold_capacitor(netlist) + "\n")
    log = simulate("hold", folder, header, netlist)
    return echoed(log, "c_h_ff", folder / "hold.log") * 1e-15


def core(folder, header, netlist):
    simulate("core", folder, header, netlist)
    record = raw.Record(folder / "core.raw")
    time = record.time(SECOND_SAMPLE, "the second sample")
    v1 = record.real("v(v1)")
    first, second = raw.sample(time, v1, [FIRST_SAMPLE, SECOND_SAMPLE])

    # Loop time constant from the decay of the step between 0.5 and 1.5 us
    # after rst falls, against the level at the second sample
    early, late = raw.sample(time, v1, [RST_FALL + 0.5e-6, RST_FALL + 1.5e-6]) - second
    if early * late <= 0 or abs(late) >= abs(early):
        raise RunError(f"{record.path}: v1 does not settle after rst falls")
    tau = 1e-6 / np.log(early / late)

    # v1 against its level at the first sample, from the fall of rst to the
    # end of the run, and its slope over the last 2 us, where the step has
    # settled and leakage alone moves it. Ranges with a longer window carry the
    # drift on at that slope.
    after = np.arange(RST_FALL - FIRST_SAMPLE, SECOND_SAMPLE - FIRST_SAMPLE + 0.5 * DRIFT_STEP, DRIFT_STEP)
    drift = raw.sample(time, v1, FIRST_SAMPLE + after) - first
    late = (time >= SECOND_SAMPLE - LEAK_FIT) & (time <= SECOND_SAMPLE)
    if np.count_nonzero(late) < 3:
        raise RunError(f"{record.path}: too few points at the end of the run")
    leak = float(np.polyfit(time[late], v1[late], 1)[0])
    return tau, first, (after, drift), leak


def noise_terms(folder, header, netlist):
    # Variance a sample of each continuous term at its own node, over the
    # whole .noise range, which the model draws afresh every frame
    simulate("noise", folder, header, netlist)
    densities = noise.spectra(folder)
    return tuple(float(np.trapezoid(power, frequency))
                 for frequency, power in (densities[name] for name in ("cds", "hold")))


def measure(folder, header, netlist, vdd, temp):
    folder = Path(folder)
    c1, c_node = integrator(folder, header, netlist)
    ota_out, ota_in, ota_range, c_ota = ota(folder, header, netlist)
    buffer_in, buffer_out, buffer_range, a_b = buffer(folder, header, netlist, vdd)
    c2, c_island, c_hold, a_s, clamp_lag, hold_lag, clamp_injection, sample_injection = \
        sampler(folder, header, netlist)
    c_h = hold(folder, header, netlist)
    tau, v1_first, v1_drift, v1_leak = core(folder, header, netlist)
    cds_noise, hold_noise = noise_terms(folder, header, netlist)

    return Parameters(
        vdd=vdd, kelvin=temp + 273.15,
        c1=c1, c_in=c_node - c1 + c_ota, c2=c2, c_h=c_h, c_p=c_island - c2 - c_h,
        c_island=c_island, c_hold=c_hold, a_s=a_s, clamp_lag=clamp_lag, hold_lag=hold_lag,
        clamp_injection=clamp_injection, sample_injection=sample_injection,
        ota_out=ota_out, ota_in=ota_in, ota_range=ota_range,
        buffer_in=buffer_in, buffer_out=buffer_out, buffer_range=buffer_range, a_b=a_b,
        tau=tau, v1_first=v1_first, v1_drift=v1_drift, v1_leak=v1_leak,
        cds_noise=cds_noise, hold_noise=hold_noise,
    )


def from_environment(folder=None):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RunError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run through signoff")
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not (np.isfinite(vdd) and np.isfinite(temp)):
        raise RunError("SIGNOFF_VDD or SIGNOFF_TEMP is not set")
    return measure(folder, header, netlist, vdd, temp)
