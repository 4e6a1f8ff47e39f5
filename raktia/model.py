# ------------------------------------------------------------------------------
# model.py    channel model of errors and noise
# ------------------------------------------------------------------------------

import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from raktia import blocks, channel, cosim, frames, noise, raw

# ------------------------------------------------------------------------------
# Frame timing
# ------------------------------------------------------------------------------
CYCLE         = frames.CYCLE
FRAME_RATE    = 1 / (frames.FRAME_CYCLES * CYCLE)
RST_FALL      = frames.RST_CYCLE * CYCLE
FIRST_SAMPLE  = frames.CLAMP_CYCLE * CYCLE
SECOND_SAMPLE = frames.HOLD_CYCLE * CYCLE
WINDOW        = SECOND_SAMPLE - FIRST_SAMPLE

BAND          = noise.BAND
SEED          = 1
NOISE_FRAMES  = 65536
TEST_NA       = np.array([-6.0, 0.0, 6.0])
RAMP_PASSES   = 20

# Short transistor channel (benches/model/channel.sp): frames 0, 1 and 2 at
# -6, 0 and +6 nA, each read in the next frame
CHANNEL_FILE   = "channel.raw"
CHANNEL_TIMING = frames.Timing(1.5e-6)
CHANNEL_FRAMES = [0, 1, 2]

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/raktia.limits.toml"


# ------------------------------------------------------------------------------
# One frame
# ------------------------------------------------------------------------------

def ramp(p, current, v1_first):
    # Charge on inn from the first sample to the second, with the OTA's own
    # input error e(v1) from its DC transfer:
    #   I T = C1 (e2 - e1 - dv1) + C_in (e2 - e1)
    # so dv1 = (C1 + C_in) / C1 (e2 - e1) - I T / C1, solved by iteration
    # because e2 depends on dv1 (the finite-gain error, 1 / (beta A)).
    error_first = np.interp(v1_first, p.ota_out, p.ota_in)
    step = -current * WINDOW / p.c1
    for _ in range(RAMP_PASSES):
        error_second = np.interp(v1_first + step, p.ota_out, p.ota_in)
        step = (error_second - error_first) / p.beta - current * WINDOW / p.c1
    return step


def frame(p, current, noise=None):
    """Held output of one frame, and whether it clipped, for an input current."""
    current = np.asarray(current, dtype=float)
    noise = noise or {}
    slope = -current / p.c1

    # Step to vpre after rst and the ramp's lag behind it: the step's remainder
    # drifts v1 between the samples, and the ramp's lag, slope tau (1 - exp(-t /
    # tau)) from the fall of rst, still grows a little between them
    v1_first = p.v1_first + slope * (FIRST_SAMPLE - RST_FALL - p.tau)
    lag = -slope * p.tau * (np.exp(-(FIRST_SAMPLE - RST_FALL) / p.tau)
                            - np.exp(-(SECOND_SAMPLE - RST_FALL) / p.tau))
    dv1 = ramp(p, current, v1_first) + lag + p.v1_drift

    # OTA range
    low, high = p.ota_range
    v1_second = np.clip(v1_first + dv1, low, high)
    clipped = (v1_first + dv1 < low) | (v1_first + dv1 > high)
    dv1 = v1_second - v1_first

    # First sample: v2 leaves the clamp behind v1's ramp by the clamp lag
    v2_first = (p.vclamp + p.clamp_lag * dv1 / WINDOW + p.clamp_injection
                + noise.get("clamp", 0.0))

    # Second sample onto C_H, taken hold_lag late as the buffer's input charge
    # settles onto it
    hold_lag = np.interp(p.a_s * dv1, *p.hold_lag)
    v3 = v2_first + p.a_s * dv1 * (1 + hold_lag / WINDOW) + p.sample_injection

    # Buffer into the ADC load, within its range, with the CDS read's noise and
    # the read's error in hold, both taken at out
    low, high = p.buffer_range
    clipped = clipped | (v3 < low) | (v3 > high)
    out = (np.interp(v3, p.buffer_in, p.buffer_out) + noise.get("cds", 0.0)
           + noise.get("hold", 0.0))
    return out, clipped


def noise_draws(p, count, seed=SEED):
    # Per-sample variances: the CDS read of the integration state's sources
    # (OTA, buffer and the sample switch's kT/C, with the follower's lag at the
    # sample edge) and the read's error in hold, both at out, and the clamp's
    # kT/C on the island. Each is drawn afresh every frame.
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

def model_gain(p, show=False):
    # Conversion gain and offset as the channel bench takes them
    out, clipped = frame(p, TEST_NA * 1e-9)
    if np.any(clipped):
        raise raw.MeasureError("the model clips inside -6 to +6 nA")
    if show:
        for current, value in zip(TEST_NA, out):
            print(f"  model       {current:+5.1f} nA  out {value:.5f} V")
    result = channel.figures(TEST_NA, out, np.full(TEST_NA.size, p.vclamp))
    return result["gain_mohm"], result["offset_pa"]


def band_rms(reading):
    # One-sided spectrum of the frame record, summed over the band
    count = reading.size
    spectrum = np.fft.rfft(reading - np.mean(reading))
    frequency = np.fft.rfftfreq(count, 1 / FRAME_RATE)
    power = 2 * np.abs(spectrum) ** 2 / (count * FRAME_RATE)
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if not np.any(inside):
        raise raw.MeasureError(f"{count} frames hold no bin between {BAND[0]:g} and {BAND[1]:g} Hz")
    return float(np.sqrt(np.sum(power[inside]) * FRAME_RATE / count))


def record(p, current, count, seed=SEED, progress=None):
    gain, _ = model_gain(p)
    chunk = 50000
    reading = np.empty(count)
    clipped = 0
    draws, _ = noise_draws(p, count, seed)
    for start in range(0, count, chunk):
        stop = min(start + chunk, count)
        noise = {name: values[start:stop] for name, values in draws.items()}
        out, clip = frame(p, np.full(stop - start, current), noise)
        reading[start:stop] = (p.vclamp - out) / (gain * 1e6)
        clipped += int(np.count_nonzero(clip))
        if progress:
            progress(stop, count)
    return reading, clipped, gain


def input_range(p):
    # Largest current of either sign whose frame stays inside both ranges
    limits = []
    for sign in (-1, 1):
        low, high = 0.0, 1e-6
        for _ in range(60):
            middle = 0.5 * (low + high)
            _, clipped = frame(p, np.array([sign * middle]))
            low, high = (middle, high) if not clipped[0] else (low, middle)
        limits.append(sign * low)
    return tuple(limits)


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def describe(p):
    rows = [
        ("C1",                        p.c1 * 1e15,           "fF"),
        ("C_in on inn",               p.c_in * 1e15,         "fF"),
        ("beta",                      p.beta,                ""),
        ("A at vpre",                 20 * np.log10(p.ota_gain(0.85)), "dB"),
        ("OTA range",                 p.ota_range,           "V"),
        ("C2",                        p.c2 * 1e15,           "fF"),
        ("C_H",                       p.c_h * 1e15,          "fF"),
        ("C_p",                       p.c_p * 1e15,          "fF"),
        ("C_H + C_p on v3",           p.c_hold * 1e15,       "fF"),
        ("a_s",                       p.a_s,                 ""),
        ("a_b",                       p.a_b,                 ""),
        ("buffer range",             p.buffer_range,       "V"),
        ("clamp lag",                 p.clamp_lag * 1e9,     "ns"),
        ("hold lag at -0.3 V of v3",  np.interp(-0.3, *p.hold_lag) * 1e9, "ns"),
        ("hold lag at +0.3 V of v3",  np.interp(+0.3, *p.hold_lag) * 1e9, "ns"),
        ("clamp injection",           p.clamp_injection * 1e6, "uV"),
        ("sample injection",          p.sample_injection * 1e6, "uV"),
        ("loop tau",                  p.tau * 1e9,           "ns"),
        ("v1 at the first sample",    p.v1_first,            "V"),
        ("v1 drift between samples",  p.v1_drift * 1e3,      "mV"),
    ]
    for name, value, unit in rows:
        if isinstance(value, tuple):
            text = f"{value[0]:.3f} to {value[1]:.3f}"
        else:
            text = f"{value:.4g}"
        print(f"  {name:26s} {text:>16s} {unit}")


def describe_noise(p, gain):
    _, variances = noise_draws(p, 1)
    share = 2 * BAND[1] / FRAME_RATE
    transfer = {"cds": 1.0, "clamp": p.a_b, "hold": 1.0}
    for name, variance in variances.items():
        in_band = np.sqrt(variance * share) * transfer[name]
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


def bench(folder, request=None):
    folder = Path(folder)
    p = blocks.from_environment(folder)
    print("model parameters from block runs")
    describe(p)
    if request:
        long_record(p, *request)

    gain, offset = model_gain(p, show=True)
    reading, _, _ = record(p, 0.0, NOISE_FRAMES)
    inoise = band_rms(reading) * 1e12
    describe_noise(p, gain)

    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    measured, measured_offset = transistor_gain(folder, header, netlist, p.vdd)
    print(f"  conversion gain: model {gain:.3f} MOhm, transistors {measured:.3f} MOhm")
    return {
        "gain_mohm":             gain,
        "transistor_gain_mohm":  measured,
        "gain_error_pct":        abs(gain - measured) / measured * 100,
        "offset_pa":             offset,
        "transistor_offset_pa":  measured_offset,
        "inoise_pa":             inoise,
    }


# ------------------------------------------------------------------------------
# Long records
# ------------------------------------------------------------------------------

def corners():
    limits = tomllib.loads(LIMITS.read_text())
    return [corner["name"] for corner in limits.get("corner", [])]


def check_request(corner, current, count):
    known = corners()
    if corner not in known:
        raise SystemExit(f"make model: no corner {corner!r}; the corners are {', '.join(known)}")
    if count < 1:
        raise SystemExit(f"make model: FRAMES must be a positive count, not {count}")
    shortest = int(np.ceil(FRAME_RATE / BAND[1]))
    if count < shortest:
        raise SystemExit(f"make model: FRAMES={count} holds no bin of the 1 Hz to 1 kHz band; "
                         f"give at least {shortest}")
    if not np.isfinite(current):
        raise SystemExit(f"make model: INPUT must be a current in A, not {current}")


def long_record(p, current, count):
    low, high = input_range(p)
    if not low < current < high:
        raise raw.MeasureError(
            f"an input of {current:g} A lies beyond {low * 1e9:+.2f} to {high * 1e9:+.2f} nA, "
            f"the range that the channel converts without clipping at this corner")

    def progress(done, total):
        print(f"model: {done} of {total} frames", flush=True)

    show = progress if count >= 100000 else None
    reading, clipped, gain = record(p, current, count, progress=show)
    print(f"model record at {os.environ.get('SIGNOFF_CORNER', '?')}: {count} frames at {current * 1e9:+.4g} nA")
    print(f"  conversion gain         {gain:.3f} MOhm")
    print(f"  mean reading            {np.mean(reading) * 1e9:+.4f} nA")
    print(f"  noise in 1 Hz to 1 kHz  {band_rms(reading) * 1e12:.3f} pA rms, at the input")
    print(f"  clipped frames          {clipped} of {count}")
    print(f"  input range             {low * 1e9:+.2f} to {high * 1e9:+.2f} nA")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m raktia.model")
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("bench")
    check = sub.add_parser("check")
    check.add_argument("--corner", required=True)
    check.add_argument("--input", type=float, required=True)
    check.add_argument("--frames", type=int, required=True)
    arguments = parser.parse_args(argv)

    if arguments.command == "check":
        check_request(arguments.corner, arguments.input, arguments.frames)
        return 0

    # A long record rides on the bench's own block runs (make model)
    request = os.environ.get("RAKTIA_MODEL_RECORD")
    if request:
        current, count = request.split(",")
        request = (float(current), int(count))
    return raw.main("model", lambda folder: bench(folder, request), ["model"])


if __name__ == "__main__":
    raise SystemExit(main())
