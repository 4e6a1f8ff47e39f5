# ------------------------------------------------------------------------------
# model.py    channel model of errors and noise
# ------------------------------------------------------------------------------

import argparse
import os
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from raktia import blocks, channel, cosim, frames, noise, raw

# ------------------------------------------------------------------------------
# Frame timing
# ------------------------------------------------------------------------------
CYCLE        = frames.CYCLE
RANGES       = frames.RANGES
BENCH_RANGES = (0, 1, 2)
FRAME_RATE   = 1 / (RANGES[0].frame_cycles * CYCLE)
WINDOW       = RANGES[0].window

BAND         = noise.BAND
SEED         = 1
NOISE_FRAMES = 65536
FULL_SCALE   = np.array([-1.0, 0.0, 1.0])
TEST_NA      = np.array([-6.0, 0.0, 6.0])

# ------------------------------------------------------------------------------
# Overrange detector
# ------------------------------------------------------------------------------
# Thresholds on v1, to be replaced by the detector's measured trip levels
VPRE      = 0.85
OVER_LOW  = VPRE - 0.46
OVER_HIGH = VPRE + 0.46

# Sweep in multiples of full scale. A frame that is not marked must read within
# FOLD_ERROR of full scale of its input.
SWEEP       = np.concatenate([-np.geomspace(100, 1.02, 30), np.linspace(-1, 1, 41),
                              np.geomspace(1.02, 100, 30)])
FOLD_ERROR  = 0.01
FOLD_SHOWN  = np.array([1.1, 1.5, 2.0, 3.0, 5.0, 10.0, 100.0])
SEARCH_HIGH = 1e-6

# Short transistor channel (benches/model/channel.sp): frames 0, 1 and 2 at
# -6, 0 and +6 nA, each read in the next frame, in range 0
CHANNEL_FILE   = "channel.raw"
CHANNEL_TIMING = frames.Timing(1.5e-6)
CHANNEL_FRAMES = [0, 1, 2]

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/raktia.limits.toml"


def frame_rate(code):
    return 1 / (RANGES[code].frame_cycles * CYCLE)


def settle_time(code):
    # Fall of rst to the first sample, 2 us in every range
    timing = RANGES[code]
    return (timing.clamp_cycle - timing.rst_cycle) * CYCLE


# ------------------------------------------------------------------------------
# One frame
# ------------------------------------------------------------------------------

class Frame(NamedTuple):
    out: np.ndarray
    clipped: np.ndarray
    over: np.ndarray


def transfer(p):
    # Charge into inn against v1, from the OTA's input error e(v1):
    #   Q = (C1 + C_in) (e - e0) - C1 (v1 - v0)
    # so v1 follows q(v1) = (C1 + C_in) e(v1) - C1 v1, which falls with v1
    # wherever the OTA has gain. v1 stops at the ends of that run around its
    # reset level, the rails as far as the OTA's block run reaches.
    charge = (p.c1 + p.c_in) * p.ota_in - p.c1 * p.ota_out
    falling = np.diff(charge) < 0
    centre = min(int(np.argmin(np.abs(p.ota_out - p.v1_first))), falling.size - 1)
    low, high = blocks.contiguous(falling, centre)
    return p.ota_out[low:high + 2], charge[low:high + 2]


def rest(p, after):
    # v1 at 0 nA, a time after the first sample: the core run's own path,
    # carried on at its late slope beyond the end of that run. Near the first
    # sample v1 still settles from its step to vpre, which the clamp lag sees.
    time, drift = p.v1_drift
    beyond = np.maximum(after - time[-1], 0.0)
    return p.v1_first + np.interp(after, time, drift) + p.v1_leak * beyond


def v1_at(p, current, time, settle):
    """v1 at a time from the fall of rst, for each frame's input current."""
    # Charge on inn, behind the current by the loop's lag tau (1 - exp(-t / tau))
    charge = current * (time - p.tau * (1 - np.exp(-time / p.tau)))
    level, held = transfer(p)
    start = np.interp(rest(p, time - settle), level, held)
    return np.interp(start + charge, held[::-1], level[::-1])


def frame(p, current, noise=None, code=0):
    """Held output of one frame in a range, whether it clipped and whether the
    detector marked it over, for an input current."""
    current = np.asarray(current, dtype=float)
    noise = noise or {}
    first = settle_time(code)
    second = first + RANGES[code].window

    # Both samples of v1
    v1_first = v1_at(p, current, first, first)
    v1_second = v1_at(p, current, second, first)
    dv1 = v1_second - v1_first

    # Overrange. v1 starts at vpre at the fall of rst and the charge grows
    # steadily from there, so its path up to the second sample reaches its
    # extremes at vpre and at the samples.
    lowest = np.minimum(np.minimum(v1_first, v1_second), VPRE)
    highest = np.maximum(np.maximum(v1_first, v1_second), VPRE)
    over = (lowest < OVER_LOW) | (highest > OVER_HIGH)

    # OTA range
    low, high = p.ota_range
    clipped = (lowest <= low) | (highest >= high)

    # First sample: v2 leaves the clamp behind v1 by the clamp lag
    clamp_lag = v1_first - v1_at(p, current, first - p.clamp_lag, first)
    v2_first = p.vclamp + clamp_lag + p.clamp_injection + noise.get("clamp", 0.0)

    # Second sample onto C_H. The buffer's input charge, set by how far v3 has
    # moved over the last hold_lag, settles onto C_H, as if the sample were
    # taken hold_lag late on a steady ramp. A railed ramp leaves none.
    hold_lag = np.interp(p.a_s * dv1, *p.hold_lag)
    late = v1_second - v1_at(p, current, second - hold_lag, first)
    v3 = v2_first + p.a_s * (dv1 + late) + p.sample_injection

    # Buffer into the ADC load, within its range, with the CDS read's noise and
    # the read's error in hold, both taken at out
    low, high = p.buffer_range
    clipped = clipped | (v3 < low) | (v3 > high)
    out = (np.interp(v3, p.buffer_in, p.buffer_out) + noise.get("cds", 0.0)
           + noise.get("hold", 0.0))
    return Frame(out, clipped, over)


def noise_draws(p, count, seed=SEED):
    # Per-sample variances: the CDS read of the integration state's sources
    # (OTA, buffer and the sample switch's kT/C, with the follower's lag at the
    # sample edge) and the read's error in hold, both at out, and the clamp's
    # kT/C on the island. Each is drawn afresh every frame. The noise run takes
    # the CDS read over range 0's 8 us, and every range keeps that variance:
    # a longer window passes more of the OTA's 1/f noise, but the CDS read's
    # spectrum holds only a few percent of its power below 62.5 kHz.
    kt = noise.BOLTZMANN * p.kelvin
    variances = {
        "cds":    p.cds_noise,
        "clamp":  kt / p.c_island,
        "hold":   p.hold_noise,
    }
    generator = np.random.default_rng(seed)
    return {name: generator.normal(0.0, np.sqrt(variance), count)
            for name, variance in variances.items()}, variances


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def model_gain(p, code=0, show=False):
    # Conversion gain and offset as the channel bench takes them, from frames
    # at -1, 0 and +1 times full scale
    currents = FULL_SCALE * RANGES[code].full_scale
    result = frame(p, currents, code=code)
    if np.any(result.clipped):
        raise raw.MeasureError(f"the model clips inside full scale in range {code}")
    if show:
        for current, value in zip(currents, result.out):
            print(f"  model       {current * 1e9:+5.1f} nA  out {value:.5f} V")
    figures = channel.figures(currents * 1e9, result.out, np.full(currents.size, p.vclamp))
    return figures["gain_mohm"], figures["offset_pa"]


def band_rms(reading, rate=FRAME_RATE):
    # One-sided spectrum of the frame record, summed over the band
    count = reading.size
    spectrum = np.fft.rfft(reading - np.mean(reading))
    frequency = np.fft.rfftfreq(count, 1 / rate)
    power = 2 * np.abs(spectrum) ** 2 / (count * rate)
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if not np.any(inside):
        raise raw.MeasureError(f"{count} frames hold no bin between {BAND[0]:g} and {BAND[1]:g} Hz")
    return float(np.sqrt(np.sum(power[inside]) * rate / count))


def record(p, current, count, code=0, seed=SEED, progress=None):
    gain, _ = model_gain(p, code)
    chunk = 50000
    reading = np.empty(count)
    clipped = over = 0
    draws, _ = noise_draws(p, count, seed)
    for start in range(0, count, chunk):
        stop = min(start + chunk, count)
        noise = {name: values[start:stop] for name, values in draws.items()}
        result = frame(p, np.full(stop - start, current), noise, code)
        reading[start:stop] = (p.vclamp - result.out) / (gain * 1e6)
        clipped += int(np.count_nonzero(result.clipped))
        over += int(np.count_nonzero(result.over))
        if progress:
            progress(stop, count)
    return reading, clipped, over, gain


def first_flagged(p, code, sign, flag):
    # Largest current of one sign whose frame is not yet clipped or over
    # (flag), or nan if no current up to SEARCH_HIGH sets the flag
    if not getattr(frame(p, np.array([sign * SEARCH_HIGH]), code=code), flag)[0]:
        return float("nan")
    low, high = 0.0, SEARCH_HIGH
    for _ in range(60):
        middle = 0.5 * (low + high)
        flagged = getattr(frame(p, np.array([sign * middle]), code=code), flag)[0]
        low, high = (low, middle) if flagged else (middle, high)
    return sign * low


def input_range(p, code=0):
    # Largest current of either sign whose frame stays inside both ranges
    return tuple(first_flagged(p, code, sign, "clipped") for sign in (-1, 1))


def over_edges(p, code=0):
    # Largest current of either sign that the detector leaves unmarked
    return tuple(first_flagged(p, code, sign, "over") for sign in (-1, 1))


def overrange(p, code, gain, offset):
    # Every frame of the sweep is either marked or reads within FOLD_ERROR of
    # full scale of its input, on the range's own line: gain and offset have
    # rows of their own. No frame within full scale may be marked.
    full_scale = RANGES[code].full_scale
    currents = SWEEP * full_scale
    result = frame(p, currents, code=code)
    reading = (p.vclamp - result.out) / (gain * 1e6) - offset * 1e-12
    wrong = np.abs(reading - currents) > FOLD_ERROR * full_scale
    inside = np.abs(SWEEP) <= 1
    return {
        "over_count":    int(np.count_nonzero(result.over)),
        "over_in_range": int(np.any(result.over & inside)),
        "silent":        int(np.count_nonzero(wrong & ~result.over)),
    }


def show_overrange(p, code, gain, offset):
    full_scale = RANGES[code].full_scale
    low, high = over_edges(p, code)
    print(f"  over: unmarked from {low * 1e9:+.3f} to {high * 1e9:+.3f} nA "
          f"({low / full_scale:+.3f} to {high / full_scale:+.3f} times full scale), "
          f"thresholds {OVER_LOW:.3f} and {OVER_HIGH:.3f} V")
    multiples = np.concatenate([-FOLD_SHOWN[::-1], FOLD_SHOWN])
    currents = multiples * full_scale
    result = frame(p, currents, code=code)
    reading = (p.vclamp - result.out) / (gain * 1e6) - offset * 1e-12
    for multiple, current, value, over in zip(multiples, currents, reading, result.over):
        print(f"  over: {multiple:+7.1f} x full scale {current * 1e9:+8.2f} nA  "
              f"reads {value * 1e9:+7.3f} nA  {'marked' if over else 'not marked'}")


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def describe(p):
    level, _ = transfer(p)
    rows = [
        ("C1",                        p.c1 * 1e15,           "fF"),
        ("C_in on inn",               p.c_in * 1e15,         "fF"),
        ("beta",                      p.beta,                ""),
        ("A at vpre",                 20 * np.log10(p.ota_gain(VPRE)), "dB"),
        ("OTA range",                 p.ota_range,           "V"),
        ("v1 rails",                  (level[0], level[-1]), "V"),
        ("over thresholds",           (OVER_LOW, OVER_HIGH), "V"),
        ("C2",                        p.c2 * 1e15,           "fF"),
        ("C_H",                       p.c_h * 1e15,          "fF"),
        ("C_p",                       p.c_p * 1e15,          "fF"),
        ("C_H + C_p on v3",           p.c_hold * 1e15,       "fF"),
        ("a_s",                       p.a_s,                 ""),
        ("a_b",                       p.a_b,                 ""),
        ("buffer range",              p.buffer_range,        "V"),
        ("clamp lag",                 p.clamp_lag * 1e9,     "ns"),
        ("hold lag at -0.3 V of v3",  np.interp(-0.3, *p.hold_lag) * 1e9, "ns"),
        ("hold lag at +0.3 V of v3",  np.interp(+0.3, *p.hold_lag) * 1e9, "ns"),
        ("clamp injection",           p.clamp_injection * 1e6, "uV"),
        ("sample injection",          p.sample_injection * 1e6, "uV"),
        ("loop tau",                  p.tau * 1e9,           "ns"),
        ("v1 at the first sample",    p.v1_first,            "V"),
        ("v1 drift over 8 us",        (rest(p, WINDOW) - p.v1_first) * 1e3, "mV"),
        ("v1 drift, late slope",      p.v1_leak * 1e-3,      "mV/us"),
    ]
    for name, value, unit in rows:
        if isinstance(value, tuple):
            text = f"{value[0]:.3f} to {value[1]:.3f}"
        else:
            text = f"{value:.4g}"
        print(f"  {name:26s} {text:>16s} {unit}")


def describe_noise(p, gain, code=0):
    _, variances = noise_draws(p, 1)
    share = 2 * BAND[1] / frame_rate(code)
    transfer_gain = {"cds": 1.0, "clamp": p.a_b, "hold": 1.0}
    for name, variance in variances.items():
        in_band = np.sqrt(variance * share) * transfer_gain[name]
        print(f"  noise {name:8s} {np.sqrt(variance) * 1e6:8.1f} uV a sample at its node, "
              f"{in_band / (gain * 1e6) * 1e12:6.3f} pA in band at the input")


# ------------------------------------------------------------------------------
# Transistor channel
# ------------------------------------------------------------------------------

def transistor_gain(folder, header, netlist, vdd):
    blocks.simulate("channel", folder, header, netlist)
    data = raw.Record(folder / CHANNEL_FILE)
    last = CHANNEL_FRAMES[-1]
    time = data.time(CHANNEL_TIMING.read_time(last), f"the read of frame {last}")
    cosim.check_edges(data.path, "v(sample)", time, data.real("v(sample)"), 0.5 * vdd,
                      CHANNEL_TIMING.sample_edges(time[-1]))
    out = raw.sample(time, data.real("v(out)"), [CHANNEL_TIMING.read_time(f) for f in CHANNEL_FRAMES])
    clamp = raw.sample(time, data.real("v(vclamp)"), [CHANNEL_TIMING.clamp_time(f) for f in CHANNEL_FRAMES])
    for current, value in zip(TEST_NA, out):
        print(f"  transistors {current:+5.1f} nA  out {value:.5f} V")
    result = channel.figures(TEST_NA, out, clamp)
    return result["gain_mohm"], result["offset_pa"]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def range_figures(p, code):
    timing = RANGES[code]
    rate = frame_rate(code)
    print(f"range {code}: {timing.gain * 1e-6:.0f} MOhm nominal, full scale +-{timing.full_scale * 1e9:g} nA, "
          f"{timing.window * 1e6:g} us window, {rate * 1e-3:g} kHz frames")
    gain, offset = model_gain(p, code, show=True)
    reading, _, _, _ = record(p, 0.0, NOISE_FRAMES, code)
    inoise = band_rms(reading, rate) * 1e12
    describe_noise(p, gain, code)
    show_overrange(p, code, gain, offset)
    print(f"  gain {gain:.3f} MOhm, offset {offset:+.2f} pA, noise {inoise:.3f} pA in band")

    # Range 0 keeps the figures' first names
    tag = "" if code == 0 else f"_r{code}"
    figures = {f"gain{tag}_mohm": gain, f"offset{tag}_pa": offset, f"inoise{tag}_pa": inoise}
    for name, value in overrange(p, code, gain, offset).items():
        figures[f"{name}_r{code}"] = value
    return figures


def bench(folder, request=None):
    folder = Path(folder)
    p = blocks.from_environment(folder)
    print("model parameters from block runs")
    describe(p)
    if request:
        long_record(p, *request)

    ranges = {}
    for code in BENCH_RANGES:
        ranges |= range_figures(p, code)

    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    measured, measured_offset = transistor_gain(folder, header, netlist, p.vdd)
    gain = ranges.pop("gain_mohm")
    offset = ranges.pop("offset_pa")
    inoise = ranges.pop("inoise_pa")
    print(f"  conversion gain in range 0: model {gain:.3f} MOhm, transistors {measured:.3f} MOhm")
    return {
        "gain_mohm":             gain,
        "transistor_gain_mohm":  measured,
        "gain_error_pct":        abs(gain - measured) / measured * 100,
        "offset_pa":             offset,
        "transistor_offset_pa":  measured_offset,
        "inoise_pa":             inoise,
    } | ranges


# ------------------------------------------------------------------------------
# Long records
# ------------------------------------------------------------------------------

def corners():
    limits = tomllib.loads(LIMITS.read_text())
    return [corner["name"] for corner in limits.get("corner", [])]


def check_request(corner, current, count, code=0):
    """The record that make model asks for, as (current, count, code), or a
    one-line stop."""
    known = corners()
    if corner not in known:
        raise SystemExit(f"make model: no corner {corner!r}; the corners are {', '.join(known)}")

    codes = [str(key) for key in sorted(RANGES)]
    if str(code).strip() not in codes:
        raise SystemExit(f"make model: no range {str(code)!r}; the ranges are {', '.join(codes)}")
    code = int(code)

    try:
        count = int(str(count).strip())
    except ValueError:
        raise SystemExit(f"make model: FRAMES must be a positive count, not {str(count)!r}") from None
    if count < 1:
        raise SystemExit(f"make model: FRAMES must be a positive count, not {count}")
    shortest = int(np.ceil(frame_rate(code) / BAND[1]))
    if count < shortest:
        raise SystemExit(f"make model: FRAMES={count} holds no bin of the 1 Hz to 1 kHz band "
                         f"in range {code}; give at least {shortest}")

    try:
        value = float(current)
    except ValueError:
        value = float("nan")
    if not np.isfinite(value):
        raise SystemExit(f"make model: INPUT must be a current in A, not {str(current)!r}")
    return value, count, code


def long_record(p, current, count, code=0):
    def progress(done, total):
        print(f"model: {done} of {total} frames", flush=True)

    show = progress if count >= 100000 else None
    reading, clipped, over, gain = record(p, current, count, code, progress=show)
    low, high = input_range(p, code)
    print(f"model record at {os.environ.get('SIGNOFF_CORNER', '?')}, range {code}: "
          f"{count} frames at {current * 1e9:+.4g} nA")
    print(f"  conversion gain         {gain:.3f} MOhm")
    print(f"  mean reading            {np.mean(reading) * 1e9:+.4f} nA")
    print(f"  noise in 1 Hz to 1 kHz  {band_rms(reading, frame_rate(code)) * 1e12:.3f} pA rms, at the input")
    print(f"  frames marked over      {over} of {count}")
    print(f"  clipped frames          {clipped} of {count}")
    print(f"  unclipped input range   {low * 1e9:+.2f} to {high * 1e9:+.2f} nA")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m raktia.model")
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("bench")
    check = sub.add_parser("check")
    check.add_argument("--corner", required=True)
    check.add_argument("--input", required=True)
    check.add_argument("--frames", required=True)
    check.add_argument("--range", default="0")
    arguments = parser.parse_args(argv)

    if arguments.command == "check":
        check_request(arguments.corner, arguments.input, arguments.frames, arguments.range)
        return 0

    # A long record rides on the bench's own block runs (make model)
    request = os.environ.get("RAKTIA_MODEL_RECORD")
    if request:
        current, count, code = request.split(",")
        request = (float(current), int(count), int(code))
    return raw.main("model", lambda folder: bench(folder, request), ["model"])


if __name__ == "__main__":
    raise SystemExit(main())
