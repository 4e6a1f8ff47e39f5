# ------------------------------------------------------------------------------
# offset.py    input offset of the offset bench
# ------------------------------------------------------------------------------

from raktia import frames, raw

FILE       = "offset.raw"
TIMING     = frames.OFFSET
ZERO_FRAME = 0
STEP_FRAME = 1
STEP_NA    = 6.0


def measure(folder):
    record = raw.Record(folder / FILE)
    time = record.time(TIMING.read_time(STEP_FRAME), f"the read of frame {STEP_FRAME}")
    v_out = record.real("v(out)")
    v_clamp = record.real("v(vclamp)")

    reads = [TIMING.read_time(ZERO_FRAME), TIMING.read_time(STEP_FRAME)]
    zero_out, step_out = raw.sample(time, v_out, reads)
    zero_clamp = raw.sample(time, v_clamp, TIMING.clamp_time(ZERO_FRAME))
    print(f"frame {ZERO_FRAME}:  0.000 nA  out {zero_out:.5f} V  clamp {zero_clamp:.5f} V")
    print(f"frame {STEP_FRAME}: {STEP_NA:+.3f} nA  out {step_out:.5f} V")

    gain_mohm = -(step_out - zero_out) / STEP_NA * 1e3
    if gain_mohm == 0:
        raise raw.MeasureError(f"{record.path}: output does not move with the input current")

    return {
        "offset_pa": (zero_clamp - zero_out) / gain_mohm * 1e6,
        "gain_mohm": gain_mohm,
    }


def main(argv=None):
    return raw.main("offset", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
