# ------------------------------------------------------------------------------
# steps.py    settling and ringing of the core's large steps
# ------------------------------------------------------------------------------

import numpy as np

from raktia import raw

FILE        = "steps.raw"
SERVO_STEP  = (2.0e-6, 4.9e-6)
RESET_STEPS = ((16.0e-6, 20.9e-6), (32.0e-6, 35.9e-6))
RAMP_STEPS  = ((5.0e-6, 6.95e-6, (9e-6, 15e-6)), (21.0e-6, 22.95e-6, (25e-6, 31e-6)))
BAND        = 1e-3


def settling(time, error, start, stop):
    # Time from the edge until the error stays inside the band (infinite if it
    # never does), and the sign changes of the error while outside the band
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    e = error[inside]
    if t.size < 3:
        raise raw.MeasureError(f"{FILE}: too few points after {start * 1e6:.2f} us")
    outside = np.nonzero(np.abs(e) > BAND)[0]
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] == t.size - 1:
        settle = np.inf
    else:
        settle = t[outside[-1] + 1] - start
    big = e[np.abs(e) > BAND]
    swings = int(np.count_nonzero(np.diff(np.sign(big)) != 0))
    return settle, swings


def ramp_error(time, v1, fit):
    inside = (time >= fit[0]) & (time <= fit[1])
    if np.count_nonzero(inside) < 3:
        raise raw.MeasureError(f"{FILE}: too few points on the ramp from {fit[0] * 1e6:.1f} us")
    slope, intercept = np.polyfit(time[inside], v1[inside], 1)
    return v1 - (slope * time + intercept)


def measure(folder):
    record = raw.Record(folder / FILE)
    time = record.time(RESET_STEPS[-1][1], "the end of the last reset")
    v1 = record.real("v(v1)")
    inp = record.real("v(inp)")
    ptop = record.real("v(xota.ptop)")

    servo = settling(time, ptop - raw.sample(time, ptop, SERVO_STEP[1]), *SERVO_STEP)
    reset = [settling(time, v1 - raw.sample(time, v1, stop), start, stop)
             for start, stop in RESET_STEPS]
    errors = [ramp_error(time, v1, fit) for _, _, fit in RAMP_STEPS]
    left = [raw.sample(time, error, sample) * 1e3 for error, (_, sample, _) in zip(errors, RAMP_STEPS)]
    level = [abs(raw.sample(time, v1, stop) - raw.sample(time, inp, stop)) * 1e3
             for _, stop in RESET_STEPS]

    print(f"servo: settles in {servo[0] * 1e6:.3f} us, {servo[1]} swings")
    for index in range(len(RESET_STEPS)):
        print(f"frame {index}: {left[index]:+.3f} mV from the settled ramp at the first sample; reset in {reset[index][0] * 1e6:.3f} us, {reset[index][1]} swings, "
              f"{level[index]:.3f} mV from vref")
    return {
        "servo_settle_us":     servo[0] * 1e6,
        "servo_swings":        servo[1],
        "reset_settle_us":     max(r[0] for r in reset) * 1e6,
        "reset_swings":        max(r[1] for r in reset),
        "ramp_left_mv":        max(left, key=abs),
        "reset_level_mv":      max(level),
    }


def main(argv=None):
    return raw.main("steps", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
