# ------------------------------------------------------------------------------
# stability.py    loop gain and phase margin from Tian probes
# ------------------------------------------------------------------------------

import numpy as np

from raktia import raw

# Each loop's probe: the voltage source that breaks it and the node on the
# side that drives it. The servo loop is probed in the reset state. The
# integration loop runs with clamp closed in cycles 5 and 6 (settle) and open
# on the ramp from cycle 7 on (integrate), and its margin is the lesser of the two.
LOOPS = {
    "reset":     ("vtian", "v(x)"),
    "settle":    ("vtian", "v(x)"),
    "integrate": ("vtian", "v(x)"),
    "servo":     ("vtians", "v(sx)"),
}


def probe_run(folder, name, probe="vtian", node="v(x)"):
    record = raw.Record(folder / name)
    frequency = record.real("frequency")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise raw.MeasureError(f"{record.path}: frequency vector is not increasing")
    voltage = record.vector(node).astype(complex)
    current = record.vector(f"i({probe})", f"{probe}#branch").astype(complex)
    return frequency, voltage, current


def loop_gain(v_node, v_current, i_node, i_current):
    # Tian double injection with vtian from x (+) to y (-) and itian driving
    # into x. The v_ arguments come from the voltage run, the i_ ones from the
    # current run.
    x = v_node + i_current - 2 * (v_node * i_current - i_node * v_current)
    return x / (1 - x)


def crossover(frequency, gain, label):
    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise raw.MeasureError(f"{label}: loop gain is below 1 at the lowest "
                               f"frequency ({frequency[0]:.4g} Hz)")
    if np.real(gain[0]) <= 0:
        raise raw.MeasureError(f"{label}: loop gain is not positive at the lowest "
                               f"frequency, so the feedback is not negative")

    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise raw.MeasureError(f"{label}: loop gain never falls through 1 "
                               f"up to {frequency[-1]:.4g} Hz")

    # Interpolation on log frequency
    high = below[0]
    low = high - 1
    phase = np.degrees(np.unwrap(np.angle(gain)))
    level = np.log(magnitude)
    share = level[low] / (level[low] - level[high])
    log_f = np.log(frequency)
    fc = np.exp(log_f[low] + share * (log_f[high] - log_f[low]))
    phase_c = phase[low] + share * (phase[high] - phase[low])
    return fc, 180.0 + phase_c


def measure_loop(folder, loop):
    v_name = f"stability_{loop}_v.raw"
    i_name = f"stability_{loop}_i.raw"
    probe, node = LOOPS[loop]
    frequency, v_node, v_current = probe_run(folder, v_name, probe, node)
    frequency_i, i_node, i_current = probe_run(folder, i_name, probe, node)
    if frequency_i.size != frequency.size or not np.allclose(frequency_i, frequency, rtol=1e-9):
        raise raw.MeasureError(f"{folder / i_name}: frequency points differ from {v_name}")

    gain = loop_gain(v_node, v_current, i_node, i_current)
    return crossover(frequency, gain, f"{v_name} with {i_name}")


def measure(folder):
    margins = {}
    crossings = {}
    for loop in LOOPS:
        fc, margin = measure_loop(folder, loop)
        print(f"{loop} loop: crossover {fc / 1e6:.4f} MHz  margin {margin:.2f} deg")
        margins[f"pm_{loop}_deg"] = margin
        crossings[f"fc_{loop}_mhz"] = fc / 1e6

    # The ramp state keeps its own figures under pm_ramp and fc_ramp
    margins["pm_ramp_deg"] = margins["pm_integrate_deg"]
    crossings["fc_ramp_mhz"] = crossings["fc_integrate_mhz"]
    worst = min(("settle", "ramp"), key=lambda state: margins[f"pm_{state}_deg"])
    margins["pm_integrate_deg"] = margins[f"pm_{worst}_deg"]
    crossings["fc_integrate_mhz"] = crossings[f"fc_{worst}_mhz"]
    return {**margins, **crossings}


def main(argv=None):
    return raw.main("stability", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
