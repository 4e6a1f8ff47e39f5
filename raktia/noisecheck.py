# ------------------------------------------------------------------------------
# noisecheck.py    transient check of the noise estimator's transfers
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from raktia import blocks, frames, noise, raw

ROOT  = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches/noisecheck"

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# The PWL sources and the transient share one step, which keeps 20 MHz, the top
# of the hold error's power, at 0.94 of the sources' low-frequency density.
STEP       = 5e-9
RUNS       = 8
RUN_FRAMES = 17
PARALLEL   = 4
SEED       = 20240
MINUTES    = 40
TIMING     = frames.Timing(0.0)
TOLERANCE  = 0.2
EDGE_LEAD  = 10e-9

# Both sources stand this many times above the densities of the devices they
# stand for, so that the readings lie far above the transient's own error.
SCALE      = 10.0
GAMMA      = 2 / 3
WHITE_BAND = (100e3, 1e6)

CASES = {
    "inp":  {"inp": True,  "tail": False},
    "tail": {"inp": False, "tail": True},
    "both": {"inp": True,  "tail": True},
}
CLEAN = "clean"
FLOOR = "floor"

SOURCES     = ("inp", "tail")
NODES       = ("v1", "v3", "out")
PIECES      = ("low", "mid", "high")
FAILED      = r"^\s*error|error:|doAnalyses|singular matrix|simulation aborted|timestep too small"


class CheckError(raw.MeasureError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def buffer_copy(netlist):
    # ngspice cannot reach a subcircuit's inner net from the bench, so the
    # bench copy of the buffer brings tail out as a sixth port.
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+buffer\s+in\s+out\s+vbn\s+vdd\s+vss\s*\n(.*?)^\.ends\s+buffer\s*$",
                      text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise CheckError(f"{netlist}: no subcircuit buffer with ports in out vbn vdd vss")
    body = match.group(1)
    if not re.search(r"^\S+\s+.*\btail\b", body, re.MULTILINE):
        raise CheckError(f"{netlist}: the buffer has no net tail")
    return ("* bench copy of buffer with its tail net as a port, for the noise check\n"
            ".subckt buffer_tail in out vbn vdd vss tail\n" + body + ".ends buffer_tail\n")


def compose(template, folder, header, netlist, replace=None):
    body = blocks.inline(DECKS / template)
    lines = [body[0], f".include {header}", f".include {netlist}"] + body[1:]
    text = "\n".join(lines) + "\n"
    for key, value in (replace or {}).items():
        text = text.replace(key, value)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "buffer_tail.spice").write_text(buffer_copy(netlist))
    deck = folder / template
    deck.write_text(text)
    return deck


def pwl_line(name, nodes, values):
    if values is None:
        return f"{name} {nodes} 0\n"
    times = np.arange(values.size) * STEP
    pairs = [f"{t:.6e} {v:.6e}" for t, v in zip(times, values)]
    rows = ["+ " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return f"{name} {nodes} pwl(\n" + "\n".join(rows) + "\n+ )\n"


def stop_time():
    return TIMING.read_time(RUN_FRAMES - 1) + 0.5 * frames.CYCLE


def simulate(folder, deck, minutes=MINUTES):
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{folder / deck.name}: ngspice ran past {minutes} minutes") from None
    log = result.stdout + result.stderr
    (folder / deck.with_suffix(".log").name).write_text(log)
    failed = [line for line in log.splitlines() if re.search(FAILED, line, re.IGNORECASE)]
    if result.returncode != 0 or failed:
        detail = failed[0].strip() if failed else f"exit code {result.returncode}"
        raise CheckError(f"{folder / deck.with_suffix('.log').name}: ngspice failed ({detail})")
    return log, time.monotonic() - started


# ------------------------------------------------------------------------------
# Estimator side
# ------------------------------------------------------------------------------

def sinc4(frequency):
    # One-sided density of a linear PWL through white points is 2 sigma^2 T
    # sinc^4(f T): the triangle's transform squared, not sinc^2 (a staircase).
    return np.sinc(frequency * STEP) ** 4


def printed(log, name, path, positive=True):
    value = blocks.echoed(log, name, path)
    if positive and value <= 0:
        raise CheckError(f"{path}: {name} = {value} is not a positive number")
    return value


def fine_grid():
    return np.concatenate([np.logspace(0, 4, 401)[:-1], np.arange(1e4, 1e9 + 1, 1e3)])


def bench_grid():
    # The noise bench's sweeps: dec 40 to 100 kHz, 1991 points to 20 MHz, dec 40 to 1 GHz
    return np.concatenate([np.logspace(0, 5, 201), np.linspace(1e5, 2e7, 1991)[1:],
                           np.logspace(np.log10(2e7), 9, 69)[1:]])


def resampled(frequency, wave, grid):
    # Log magnitude and unwrapped phase against log frequency, both smooth on
    # the dec 100 sweep where real and imaginary parts are not
    magnitude = np.log(np.maximum(np.abs(wave), 1e-300))
    phase = np.unwrap(np.angle(wave))
    at = np.log(grid)
    return np.exp(np.interp(at, np.log(frequency), magnitude) + 1j * np.interp(at, np.log(frequency), phase))


def transfers(folder, header, netlist, temp):
    deck = compose("transfer.sp", folder, header, netlist)
    log, seconds = simulate(folder, deck)
    return read_transfers(folder, log, temp, seconds)


def read_transfers(folder, log, temp, seconds):
    kt = noise.BOLTZMANN * (temp + 273.15)

    # Densities of the devices the sources stand for
    record = raw.Record(folder / "check_inp_noise.raw")
    frequency = record.real("frequency")
    referred = record.real("inoise_spectrum")
    white = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
    ota_density = float(np.median(referred[white]))
    tail_gm = printed(log, "tail_gm", folder / "transfer.log")
    tail_density = np.sqrt(4 * kt * GAMMA * tail_gm)

    # T, a_b and g as the noise bench takes them
    v_out, v_one = noise.single_point(folder, "check_gain_ac.raw", "v(out)", "v(v1)")
    ac_gain = noise.WINDOW * 2 * np.pi * noise.GAIN_FREQ * abs(v_out)
    transfer = abs(v_out / v_one)
    held, buffered = noise.single_point(folder, "check_hold_c.raw", "v(v3)", "v(out)")
    buffer_gain = abs(buffered / held)
    lag_gain = printed(log, "edge_lag_gain", folder / "transfer.log", positive=False)

    # Each source to v1, v3 and out in the integration state
    integration = {}
    for source in SOURCES:
        record = raw.Record(folder / f"check_{source}_ac.raw")
        integration[source] = (record.real("frequency"),
                               {node: record.vector(f"v({node})") for node in NODES})

    # Each source to v1 and v3 while the clamp is closed
    clamped = {}
    for source in SOURCES:
        record = raw.Record(folder / f"check_clamp_{source}_ac.raw")
        clamped[source] = (record.real("frequency"), {node: record.vector(f"v({node})") for node in ("v1", "v3")})

    # Each source to out(t) - a_b v3(t - 6.5 us) in hold
    hold = {}
    for source in SOURCES:
        names = [f"check_hold_{source}_{piece}.raw" for piece in PIECES]
        hold_frequency, (out, delayed) = noise.swept(folder, names, "v(out)", "v(dl_b)")
        hold[source] = (hold_frequency, np.abs(out - delayed) ** 2)

    return {"ota_density": ota_density, "tail_gm": tail_gm, "tail_density": tail_density,
            "transfer": transfer, "buffer_gain": buffer_gain, "ac_gain": ac_gain, "lag_gain": lag_gain,
            "integration": integration, "clamped": clamped, "hold": hold, "seconds": seconds, "folder": folder}


def read_power(t, source, grid, lag_gain, clamp=False):
    # |(1 + g) a_b H_v3 - g H_out - T H_v1 e^(-j 2 pi f 8 us)|^2
    frequency, waves = t["integration"][source]
    v1, v3, out = (resampled(frequency, waves[node], grid) for node in NODES)
    held = (1 + lag_gain) * t["buffer_gain"] * v3 - lag_gain * out
    first = t["transfer"] * v1
    if clamp:
        # The first sample as the charge on C2 at the clamp edge, T v1 - a_b v3
        # with the clamp closed, in place of v1 itself
        frequency, waves = t["clamped"][source]
        first = (t["transfer"] * resampled(frequency, waves["v1"], grid)
                 - t["buffer_gain"] * resampled(frequency, waves["v3"], grid))
    first = first * np.exp(-2j * np.pi * grid * noise.WINDOW)
    return np.abs(held - first) ** 2


def estimated(t, densities, lag_gain=None, grid=None, clamp=False):
    # Per-sample variances, unfolded, of the injected sources at the read
    lag_gain = t["lag_gain"] if lag_gain is None else lag_gain
    grid = fine_grid() if grid is None else grid
    parts = {}
    for source in SOURCES:
        density = densities[source] ** 2
        power = read_power(t, source, grid, lag_gain, clamp)
        read = float(np.trapezoid(power * density * sinc4(grid), grid))
        frequency, power = t["hold"][source]
        hold = float(np.trapezoid(power * density * sinc4(frequency), frequency))
        parts[source] = {"read": read, "hold": hold, "total": read + hold}
    totals = {case: sum(parts[source]["total"] for source in SOURCES if CASES[case][source]) for case in CASES}
    return parts, totals


def read_part(parts, case):
    return sum(parts[source]["read"] for source in SOURCES if CASES[case][source])


# ------------------------------------------------------------------------------
# Transient side
# ------------------------------------------------------------------------------

def seeded(density, seed):
    # Points T apart with sigma = density / sqrt(2 T) give a one-sided density
    # of density^2 sinc^4(f T) between them
    count = int(np.ceil(stop_time() / STEP)) + 2
    sigma = density / np.sqrt(2 * STEP)
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def prepare(folder, header, netlist, name, inp, tail, breakpoints=True):
    folder.mkdir(parents=True, exist_ok=True)
    zeros = np.zeros(int(np.ceil(stop_time() / STEP)) + 2) if breakpoints else None
    text = (pwl_line("vinj", "inr inp", inp if inp is not None else zeros)
            + pwl_line("itail", "tail 0", tail if tail is not None else zeros))
    (folder / "sources.spice").write_text(text)
    replace = {"$STEP": f"{STEP:.6g}", "$STOP": f"{stop_time():.9g}"}
    return name, folder, compose("frames.sp", folder, header, netlist, replace)


def readings(folder):
    # out at each read, and v3 and out just before the sample edge it holds
    record = raw.Record(folder / "frames.raw")
    reads = [TIMING.read_time(frame) for frame in range(RUN_FRAMES)]
    edges = [TIMING.hold_start(frame) - EDGE_LEAD for frame in range(RUN_FRAMES)]
    time_axis = record.time(reads[-1], "the last read")
    out = record.real("v(out)")
    return {"read": raw.sample(time_axis, out, reads),
            "clamp": raw.sample(time_axis, record.real("v(vclamp)"), reads),
            "v3_edge": raw.sample(time_axis, record.real("v(v3)"), edges),
            "out_edge": raw.sample(time_axis, out, edges)}


def run_names(cases):
    return [CLEAN, FLOOR] + [f"{case}_{run}" for case in cases for run in range(RUNS)]


def transient(folder, header, netlist, densities, cases):
    jobs = [prepare(folder / CLEAN, header, netlist, CLEAN, None, None),
            prepare(folder / FLOOR, header, netlist, FLOOR, None, None, breakpoints=False)]
    for case in cases:
        for run in range(RUNS):
            inp = seeded(densities["inp"], [SEED, run, 0]) if CASES[case]["inp"] else None
            tail = seeded(densities["tail"], [SEED, run, 1]) if CASES[case]["tail"] else None
            jobs.append(prepare(folder / f"{case}_{run}", header, netlist, f"{case}_{run}", inp, tail))

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        done = list(pool.map(lambda job: (job[0], simulate(job[1], job[2])[1]), jobs))
    return dict(done)


def collect(folder, cases):
    # Deviations from the noiseless run, frame 0 of every run dropped
    values = {name: readings(folder / name) for name in run_names(cases)}
    kept = slice(1, RUN_FRAMES)
    clean = values[CLEAN]
    deviations = {}
    for case in cases:
        deviations[case] = {key: np.concatenate([values[f"{case}_{run}"][key][kept] - clean[key][kept]
                                                 for run in range(RUNS)])
                            for key in ("read", "v3_edge", "out_edge")}
    floor = values[FLOOR]["read"][kept] - clean["read"][kept]
    return deviations, floor, clean["read"][kept]


def edge_split(t, deviation):
    # The read against a_b v3 just before the sample edge, and what the hold
    # adds after it, fitted to the follower's lag at the edge (a_b v3 - out)
    before = t["buffer_gain"] * deviation["v3_edge"]
    after = deviation["read"] - before
    lag = before - deviation["out_edge"]
    gain = float(np.dot(lag, after) / np.dot(lag, lag))
    fit = 1 - np.var(after - gain * lag) / np.var(after)
    return before, after, gain, fit


def edge_state(deviation, after):
    # The change after the edge fitted to v3 and out at the edge together
    state = np.vstack([deviation["v3_edge"], deviation["out_edge"]]).T
    weights, *_ = np.linalg.lstsq(state, after, rcond=None)
    rest = after - state @ weights
    return weights, 1 - np.var(rest) / np.var(after), float(np.std(rest, ddof=1))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def conditions(temp):
    return (f"{os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_VDD', '?')} V, {temp:g} C")


def report(folder, t, densities, cases, seconds):
    parts, estimate = estimated(t, densities)
    _, coarse = estimated(t, densities, grid=bench_grid())
    _, clamped = estimated(t, densities, clamp=True)
    edge, _ = estimated(t, densities, lag_gain=0.0, clamp=True)
    bench_edge, _ = estimated(t, densities, lag_gain=0.0)
    deviations, floor, clean = collect(folder, cases)
    frames_used = RUNS * (RUN_FRAMES - 1)
    print(f"  transient: {RUNS} runs of {RUN_FRAMES} frames, the first dropped, {frames_used} frames a case")
    print(f"  noiseless readings          {np.mean(clean) * 1e3:9.4f} mV mean, "
          f"{np.std(clean, ddof=1) * 1e6:8.2f} uV rms frame to frame")
    print(f"  floor (no PWL breakpoints)  {np.sqrt(np.mean(floor**2)) * 1e6:8.2f} uV rms against the noiseless run")
    for source in SOURCES:
        print(f"  {source:5s} estimator terms: CDS read {np.sqrt(parts[source]['read']) * 1e6:8.2f} uV rms, "
              f"hold read error {np.sqrt(parts[source]['hold']) * 1e6:8.2f} uV rms")

    figures = {"edge_lag_gain": t["lag_gain"]}
    for case in cases:
        reading = deviations[case]["read"]
        measured = float(np.var(reading, ddof=1))
        expected = estimate[case]
        ratio = measured / expected
        print(f"  {case:5s} transient {np.sqrt(measured) * 1e6:8.2f} uV rms, estimator {np.sqrt(expected) * 1e6:8.2f} uV rms "
              f"at out; variance ratio {ratio:.3f} over {reading.size} frames "
              f"({np.sqrt(measured) / t['ac_gain'] * 1e12:.2f} against {np.sqrt(expected) / t['ac_gain'] * 1e12:.2f} pA "
              f"at the AC gain)")

        # Diagnostics: the change after the edge fitted to the readings
        before, after, gain, fit = edge_split(t, deviations[case])
        print(f"        a_b v3 before the edge {np.std(before, ddof=1) * 1e6:8.2f} uV rms, "
              f"change after it {np.std(after, ddof=1) * 1e6:8.2f} uV rms "
              f"(correlation {np.corrcoef(before, after)[0, 1]:+.2f}); "
              f"change {gain:.3f} times a_b v3 - out at the edge, R^2 {fit:.3f}")
        weights, joint, rest = edge_state(deviations[case], after)
        print(f"        change {weights[0]:+.3f} v3 {weights[1]:+.3f} out at the edge, R^2 {joint:.3f}, "
              f"{rest * 1e6:.2f} uV rms left")
        _, fitted = estimated(t, densities, lag_gain=gain)
        print(f"        estimator with the fitted {gain:.3f} for g {np.sqrt(fitted[case]) * 1e6:.2f} uV rms "
              f"(variance ratio {measured / fitted[case]:.3f}), on the noise bench's grid "
              f"{np.sqrt(coarse[case]) * 1e6:.2f} uV rms")
        print(f"        estimator with the first sample through the clamp {np.sqrt(clamped[case]) * 1e6:.2f} uV rms "
              f"(variance ratio {measured / clamped[case]:.3f}); a_b v3 before the edge from it "
              f"{np.sqrt(read_part(edge, case)) * 1e6:.2f} uV rms, and from the noise bench's first sample "
              f"{np.sqrt(read_part(bench_edge, case)) * 1e6:.2f} uV rms")

        figures[f"{case}_ratio"] = ratio
        figures[f"{case}_transient_uv2"] = measured * 1e12
        figures[f"{case}_estimate_uv2"] = expected * 1e12
        figures[f"{case}_fitted_ratio"] = measured / fitted[case]

    if seconds:
        spent = list(seconds.values())
        print(f"  transient runs {min(spent):.0f} to {max(spent):.0f} s each, {sum(spent) / 60:.1f} CPU minutes, "
              f"{PARALLEL} at once")
    print("estimator side from AC of the bench with g from its two-frame transient; "
          "transient with seeded sources only, devices silent")
    figures["frames"] = frames_used
    figures["within"] = float(max(abs(figures[f"{case}_ratio"] - 1) for case in cases) <= TOLERANCE)
    return figures


def describe(t, densities, temp):
    print(f"noise check at {conditions(temp)}")
    print(f"  OTA input-referred density  {t['ota_density'] * 1e9:8.2f} nV/rtHz "
          f"(.noise estimate, median over {WHITE_BAND[0] / 1e3:g} kHz to {WHITE_BAND[1] / 1e6:g} MHz)")
    print(f"  tail device gm              {t['tail_gm'] * 1e6:8.2f} uS, "
          f"sqrt(4kT gamma gm) {t['tail_density'] * 1e12:.4f} pA/rtHz at gamma {GAMMA:.3f}")
    print(f"  injected at {SCALE:g} times those: vinj {densities['inp'] * 1e9:.2f} nV/rtHz, "
          f"itail {densities['tail'] * 1e12:.3f} pA/rtHz, linear PWL at {STEP * 1e9:g} ns")
    print(f"  T (v1 to out at 10 kHz) {t['transfer']:.4f}, a_b {t['buffer_gain']:.4f}, "
          f"g {t['lag_gain']:.4f}, AC gain {t['ac_gain'] * 1e-6:.2f} MOhm")
    if np.isfinite(t["seconds"]):
        print(f"  transfer run                {t['seconds']:8.1f} s")


def setting():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not np.isfinite(temp):
        raise CheckError("SIGNOFF_TEMP is not set")
    cases = os.environ.get("RAKTIA_NOISECHECK_CASES", "inp,tail").split(",")
    if unknown := [case for case in cases if case not in CASES]:
        raise CheckError(f"no case {', '.join(unknown)}; the cases are {', '.join(CASES)}")
    return header, netlist, temp, cases


def bench(folder):
    folder = Path(folder)
    header, netlist, temp, cases = setting()
    started = time.monotonic()
    t = transfers(folder / "transfer", header, netlist, temp)
    densities = {"inp": SCALE * t["ota_density"], "tail": SCALE * t["tail_density"]}
    describe(t, densities, temp)
    seconds = transient(folder, header, netlist, densities, cases)
    figures = report(folder, t, densities, cases, seconds)
    print(f"  whole check {(time.monotonic() - started) / 60:.1f} minutes")
    return figures


def folder_temp(folder):
    found = re.search(r"^\.temp\s+(\S+)", (folder / "header.spice").read_text(), re.MULTILINE)
    if not found:
        raise CheckError(f"{folder / 'header.spice'}: no .temp line")
    return float(found.group(1))


def reread(folder):
    # The report of a finished check from its run folder, without simulating
    folder = Path(folder)
    temp = folder_temp(folder)
    cases = [case for case in CASES if (folder / f"{case}_0").is_dir()]
    t = read_transfers(folder / "transfer", (folder / "transfer/transfer.log").read_text(), temp, float("nan"))
    densities = {"inp": SCALE * t["ota_density"], "tail": SCALE * t["tail_density"]}
    describe(t, densities, temp)
    return report(folder, t, densities, cases, {})


def retransfer(folder):
    # The transfer deck again on a finished check's netlist, then its report
    folder = Path(folder)
    transfers(folder / "transfer", folder / "header.spice", folder / "cells.spice", folder_temp(folder))
    return reread(folder)


def main(argv=None):
    argv = sys.argv if argv is None else argv
    commands = {"report": reread, "transfer": retransfer}
    if len(argv) > 2 and argv[1] in commands:
        return raw.main("noisecheck", commands[argv[1]], [argv[0], argv[2]])
    return raw.main("noisecheck", bench, [argv[0]])


if __name__ == "__main__":
    raise SystemExit(main())
