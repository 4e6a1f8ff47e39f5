# ------------------------------------------------------------------------------
# channel.py    conversion figures of the channel bench
# ------------------------------------------------------------------------------

import numpy as np

from raktia import frames, raw

FILE          = "channel.raw"
TIMING        = frames.CHANNEL
FRAMES        = range(1, 8)
CURRENTS_NA   = np.array([-6.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0])
NOMINAL_MOHM  = 50.0
FULL_SCALE_NA = 6.0
SPAN_NA       = 12.0

FIRST_SAMPLE_CYCLE = 7
FIT_CYCLES         = (8, 14)


def figures(currents_na, v_out, v_clamp):
    slope, intercept = np.polyfit(currents_na, v_out, 1)
    if slope == 0:
        raise raw.MeasureError(f"{FILE}: output does not move with the input current")
    gain_mohm = -slope * 1e3

    # Linearity
    residual = v_out - (slope * currents_na + intercept)
    inl_pct = np.max(np.abs(residual)) / (abs(slope) * SPAN_NA) * 100

    # Read error against the nominal gain
    read_na = (v_clamp - v_out) / NOMINAL_MOHM * 1e3
    read_error_pct = np.max(np.abs(read_na - currents_na)) / FULL_SCALE_NA * 100

    # Offset at the zero frame
    zero = int(np.argmin(np.abs(currents_na)))
    offset_pa = (v_clamp[zero] - v_out[zero]) / gain_mohm * 1e6

    return {
        "gain_mohm":      gain_mohm,
        "inl_pct":        inl_pct,
        "read_error_pct": read_error_pct,
        "offset_pa":      offset_pa,
    }


def settle_mv(time, v1, frame):
    # Distance of v1 at the first sample from the straight line through the
    # settled part of the same ramp
    first = TIMING.cycle_start(frame, FIRST_SAMPLE_CYCLE)
    start = TIMING.cycle_start(frame, FIT_CYCLES[0])
    stop = TIMING.cycle_start(frame, FIT_CYCLES[1])
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise raw.MeasureError(f"{FILE}: too few points on the ramp of frame {frame}")
    slope, intercept = np.polyfit(time[inside], v1[inside], 1)
    return (raw.sample(time, v1, first) - (slope * first + intercept)) * 1e3


def measure(folder):
    record = raw.Record(folder / FILE)
    last = FRAMES[-1]
    time = record.time(TIMING.read_time(last), f"the read of frame {last}")
    v_out = record.real("v(out)")
    v_clamp = record.real("v(vclamp)")
    v_dd = record.real("v(vdd)")
    i_dd = raw.supply_current(record)

    # Frame reads
    # The clamp level is taken where v2 is released, because at the read in
    # cycle 5 the step of v1 to vpre still drives current through the clamp
    # into the 10 kOhm reference.
    reads = [TIMING.read_time(frame) for frame in FRAMES]
    out = raw.sample(time, v_out, reads)
    clamp = raw.sample(time, v_clamp, [TIMING.clamp_time(frame) for frame in FRAMES])
    for frame, current, value, held in zip(FRAMES, CURRENTS_NA, out, clamp):
        print(f"frame {frame}: {current:+6.3f} nA  out {value:.5f} V  clamp {held:.5f} V")

    result = figures(CURRENTS_NA, out, clamp)

    # Step to vpre left at the first sample
    v1 = record.real("v(xdut.xfront.v1)")
    settle = [settle_mv(time, v1, frame) for frame in FRAMES]
    worst = int(np.argmax(np.abs(settle)))
    print(f"v1 at the first sample, from its settled ramp: worst {settle[worst]:+.3f} mV in frame {FRAMES[worst]}")
    result["v1_settle_mv"] = settle[worst]

    # Supply power over the measured frames
    start = TIMING.frame_start(FRAMES[0])
    stop = TIMING.frame_start(last + 1)
    result["power_uw"] = raw.mean(time, -v_dd * i_dd, start, stop) * 1e6
    return result


def main(argv=None):
    return raw.main("channel", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
