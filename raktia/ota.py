# ------------------------------------------------------------------------------
# ota.py    OTA gain, output window and hysteresis
# ------------------------------------------------------------------------------

import numpy as np

from raktia import raw

POINTS        = ("lo", "mid", "hi")
VPRE          = 0.85
WINDOW_DB     = 50.0
PARTING_LIMIT = 50e-6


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


def sweep(record):
    v_out = record.real("v(out)")
    v_inn = record.real("v(inn)")
    if v_out.size < 5:
        raise raw.MeasureError(f"{record.path}: sweep has fewer than five points")
    return v_out, v_inn


def parting(up, down):
    # Both sweeps step the same shift grid, one of them in reverse. A stage 1
    # with hysteresis settles to other branches on the way back.
    out_up, inn_up = up
    out_down, inn_down = down
    if out_up.size != out_down.size:
        raise raw.MeasureError("up and down sweeps have different lengths")
    return float(np.max(np.abs(inn_up - inn_down[::-1])))


def window(up):
    v_out, v_inn = up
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
    up = sweep(raw.Record(folder / "ota_up.raw"))
    down = sweep(raw.Record(folder / "ota_down.raw"))
    return figures(gains, parting(up, down), window(up))


def main(argv=None):
    return raw.main("ota", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
