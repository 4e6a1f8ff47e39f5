# ------------------------------------------------------------------------------
# ota.py    OTA gain, output window and hysteresis
# ------------------------------------------------------------------------------

import numpy as np

from raktia import raw

POINTS        = ("lo", "mid", "hi")
VPRE          = 0.85
WINDOW_DB     = 50.0
PARTING_LIMIT = 50e-6
SPAN          = (-0.24, 0.66)
GRID_STEP     = 0.005
WINDOW_STEP   = 0.02


def middle_gain(record):
    v_out = record.real("v(out)")
    v_in = record.real("v(inn)") - record.real("v(inp)")
    if v_out.size < 2:
        raise raw.MeasureError(f"{record.path}: sweep has fewer than two points")

    # Central difference about the middle of the sweep
    middle = v_out.size // 2
    if v_out.size % 2:
        low, high = middle - 1, middle + 1
    else:
        low, high = middle - 1, middle
    if v_in[high] == v_in[low]:
        raise raw.MeasureError(f"{record.path}: input difference does not move at mid-sweep")
    return -(v_out[high] - v_out[low]) / (v_in[high] - v_in[low])


def ahead(shift):
    """Mask of the points whose shift rises above every point before them."""
    return np.concatenate(([True], shift[1:] > np.maximum.accumulate(shift)[:-1]))


def branches(record):
    """The up and down branches of the slow sweep, resampled on one grid of shift.

    The sweep is a transient that ramps vshift up and back down. The loop lags
    the ramp through its 1 GOhm and 1 pF, but each point still lies on the
    OTA's DC curve where it meets the line out = inn + shift with shift taken
    as out - inn, as in a DC sweep at that shift. Each branch is cut at the top
    and kept where that shift rises above all before it, so that a point after
    a backward step is dropped; both must span SPAN.
    """
    v_out = record.real("v(out)")
    v_inn = record.real("v(inn)")
    if v_out.size < 5:
        raise raw.MeasureError(f"{record.path}: sweep has fewer than five points")
    shift = v_out - v_inn

    turn = int(np.argmax(shift))
    rising = (shift[:turn + 1], v_out[:turn + 1], v_inn[:turn + 1])
    falling = (shift[turn:][::-1], v_out[turn:][::-1], v_inn[turn:][::-1])
    kept = []
    for s, o, i in (rising, falling):
        keep = ahead(s)
        kept.append((s[keep], o[keep], i[keep]))
    low = max(s[0] for s, _, _ in kept)
    high = min(s[-1] for s, _, _ in kept)
    if min(s.size for s, _, _ in kept) < 5 or low > SPAN[0] or high < SPAN[1]:
        raise raw.MeasureError(f"{record.path}: a branch of the sweep does not span "
                               f"{SPAN[0]:g} to {SPAN[1]:g} V of out - inn")
    grid = np.arange(low, high, GRID_STEP)
    return [(np.interp(grid, s, o), np.interp(grid, s, i)) for s, o, i in kept]


def parting(up, down):
    # Both branches are on the same shift grid. A stage 1 with hysteresis
    # settles to other branches on the way back.
    return float(np.max(np.abs(up[1] - down[1])))


def window(up):
    v_out, v_inn = up
    step = max(1, int(round(WINDOW_STEP / GRID_STEP)))
    v_out, v_inn = v_out[::step], v_inn[::step]
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -np.gradient(v_out) / np.gradient(v_inn)
    good = np.isfinite(gain) & (gain >= 10 ** (WINDOW_DB / 20))
    start = int(np.argmin(np.abs(v_out - VPRE)))
    if not good[start]:
        return VPRE, VPRE
    low = high = start
    while low > 0 and good[low - 1]:
        low -= 1
    while high < good.size - 1 and good[high + 1]:
        high += 1
    return float(min(v_out[low], v_out[high])), float(max(v_out[low], v_out[high]))


def figures(gains, part, edges):
    if min(gains) <= 0 or part > PARTING_LIMIT:
        gain_db = 0.0
    else:
        gain_db = 20 * np.log10(min(gains))
    return {"dc_gain_db": gain_db, "parting_mv": 1e3 * part,
            "window_low_v": edges[0], "window_high_v": edges[1]}


def measure(folder):
    gains = []
    for point in POINTS:
        gains.append(middle_gain(raw.Record(folder / f"ota_{point}.raw")))
        print(f"{point:>3}: gain {gains[-1]:.4g}")
    if min(gains) <= 0:
        # Latched: the figure is 0 dB, and the deck leaves the slow sweep out
        print("stage 1 reverses the gain's sign: latched, the slow sweep is not read")
        return {"dc_gain_db": 0.0}
    up, down = branches(raw.Record(folder / "ota_sweep.raw"))
    return figures(gains, parting(up, down), window(up))


def main(argv=None):
    return raw.main("ota", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
