# ------------------------------------------------------------------------------
# ota.py    OTA gain, output window, hysteresis and fold onset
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

# Fold onset. A frame whose second sample lands at v1 reads in error by
# (C1 + C_in + OTHER_C) / C1 times inn's departure from the line through inn at
# the two INL edges, and the onset is where that reaches 1% of the 6 nA full
# scale over the 8 us window. OTHER_C is what hangs on inn besides C1 and the
# OTA: the electrode's 0.5 pF, and 20 fF for the integrator's switches and the
# iin wire. C1 is the kit's MIM at the corner, so the low MIM at cap low.
INL_EDGE      = 0.432
FULL_SCALE    = 6e-9
WINDOW_TIME   = 8e-6
FOLD_SHARE    = 0.01
OTHER_C       = 520e-15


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


def onset(excursion, error, limit):
    """First excursion beyond the INL edge at which |error| reaches limit.

    excursion rises away from vpre. A side that never reaches the limit gives
    the sweep's last point, below the true onset.
    """
    outside = excursion >= INL_EDGE
    excursion, error = excursion[outside], np.abs(error[outside])
    if excursion.size == 0:
        raise raw.MeasureError(f"the sweep does not reach {INL_EDGE:g} V from vpre")
    over = np.flatnonzero(error >= limit)
    if over.size == 0:
        return float(excursion[-1])
    first = int(over[0])
    if first == 0:
        return float(excursion[0])
    # linear between the last point under the limit and the first over it
    x0, x1 = excursion[first - 1], excursion[first]
    e0, e1 = error[first - 1], error[first]
    return float(x0 + (x1 - x0) * (limit - e0) / (e1 - e0))


def fold(branch, c_in, c1):
    """Fold onsets below and above vpre, as excursions of v1 in V."""
    v_out, v_inn = branch
    order = np.argsort(v_out)
    v_out, v_inn = v_out[order], v_inn[order]
    low, high = VPRE - INL_EDGE, VPRE + INL_EDGE
    if v_out[0] > low or v_out[-1] < high:
        raise raw.MeasureError(f"the sweep does not span vpre +-{INL_EDGE:g} V")
    inn_low, inn_high = np.interp(low, v_out, v_inn), np.interp(high, v_out, v_inn)
    line = inn_low + (inn_high - inn_low) * (v_out - low) / (high - low)
    error = (1 + (c_in + OTHER_C) / c1) * (v_inn - line)
    limit = FOLD_SHARE * FULL_SCALE * WINDOW_TIME / c1
    excursion = v_out - VPRE
    below = onset(-excursion[::-1], error[::-1], limit)
    above = onset(excursion, error, limit)
    return below, above


def capacitances(record):
    c_in = float(record.real("c_in")[0])
    c1 = float(record.real("c_mim")[0])
    if not (0 < c_in < 10e-12 and 50e-15 < c1 < 500e-15):
        raise raw.MeasureError(f"{record.path}: C_in {c_in:.3g} F or C1 {c1:.3g} F is implausible")
    return c_in, c1


def figures(gains, part, edges, folds):
    if min(gains) <= 0 or part > PARTING_LIMIT:
        gain_db = 0.0
    else:
        gain_db = 20 * np.log10(min(gains))
    return {"dc_gain_db": gain_db, "parting_mv": 1e3 * part,
            "window_low_v": edges[0], "window_high_v": edges[1],
            "fold_low_mv": 1e3 * folds[0], "fold_high_mv": 1e3 * folds[1]}


def measure(folder):
    gains = []
    for point in POINTS:
        gains.append(middle_gain(raw.Record(folder / f"ota_{point}.raw")))
        print(f"{point:>3}: gain {gains[-1]:.4g}")
    if min(gains) <= 0:
        # Latched: the figure is 0 dB, and the deck leaves the slow sweep out.
        # A latched OTA has no linear range, so its fold onset reads zero.
        print("stage 1 reverses the gain's sign: latched, the slow sweep is not read")
        return {"dc_gain_db": 0.0, "fold_low_mv": 0.0, "fold_high_mv": 0.0}
    up, down = branches(raw.Record(folder / "ota_sweep.raw"))
    c_in, c1 = capacitances(raw.Record(folder / "ota_cin.raw"))
    onsets = [fold(branch, c_in, c1) for branch in (up, down)]
    folds = (min(low for low, _ in onsets), min(high for _, high in onsets))
    return figures(gains, parting(up, down), window(up), folds)


def main(argv=None):
    return raw.main("ota", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
