# ------------------------------------------------------------------------------
# startup.py    readiness after a supply ramp
# ------------------------------------------------------------------------------

import numpy as np

from raktia import frames, raw

FILE          = "startup.raw"
TIMING        = frames.STARTUP
CURRENTS_NA   = np.array([3.0, 3.0, 3.0, -3.0, 3.0])
EARLY_FRAMES  = range(0, 3)
LOW_FRAME     = 3
HIGH_FRAME    = 4
SETTLED_FRAME = 2
GAIN_MIN_MOHM = 25.0
GAIN_MAX_MOHM = 100.0
SPAN_NA       = 12.0
TOLERANCE     = 0.01


def figures(v_out):
    step_na = CURRENTS_NA[HIGH_FRAME] - CURRENTS_NA[LOW_FRAME]
    gain_mohm = (v_out[LOW_FRAME] - v_out[HIGH_FRAME]) / step_na * 1e3
    if not GAIN_MIN_MOHM <= gain_mohm <= GAIN_MAX_MOHM:
        raise raw.MeasureError(f"{FILE}: channel does not respond after the supply ramp "
                               f"(step gain {gain_mohm:.3f} MOhm, not within "
                               f"{GAIN_MIN_MOHM:g} to {GAIN_MAX_MOHM:g} MOhm)")

    # Settled frames against the last one
    band = TOLERANCE * SPAN_NA * gain_mohm * 1e-3
    final = v_out[HIGH_FRAME]
    if abs(v_out[SETTLED_FRAME] - final) > band:
        raise raw.MeasureError(f"{FILE}: channel does not respond after the supply ramp "
                               f"(frames {SETTLED_FRAME} and {HIGH_FRAME} differ by "
                               f"{abs(v_out[SETTLED_FRAME] - final) * 1e3:.2f} mV, "
                               f"more than {band * 1e3:.2f} mV)")

    for frame in EARLY_FRAMES:
        if abs(v_out[frame] - final) <= band:
            ready_us = (TIMING.read_time(frame) - TIMING.release) * 1e6
            return {"ready_us": ready_us, "gain_mohm": gain_mohm}

    raise raw.MeasureError(f"{FILE}: no frame up to frame {EARLY_FRAMES[-1]} "
                           f"comes within {band * 1e3:.2f} mV of frame {HIGH_FRAME}")


def measure(folder):
    record = raw.Record(folder / FILE)
    time = record.time(TIMING.read_time(HIGH_FRAME), f"the read of frame {HIGH_FRAME}")
    v_out = record.real("v(out)")

    frame_list = range(len(CURRENTS_NA))
    out = raw.sample(time, v_out, [TIMING.read_time(frame) for frame in frame_list])
    for frame, current, value in zip(frame_list, CURRENTS_NA, out):
        print(f"frame {frame}: {current:+6.3f} nA  out {value:.5f} V")

    return figures(out)


def main(argv=None):
    return raw.main("startup", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
