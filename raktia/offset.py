# ------------------------------------------------------------------------------
# offset.py    input offset of the offset bench
# ------------------------------------------------------------------------------

import os

from raktia import cosim, frames, raw

FILE       = "offset.raw"
LOG        = "run.log"
TIMING     = frames.OFFSET
ZERO_FRAME = 0
STEP_FRAME = 1
STEP_NA    = 6.0


def supply():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        return float(text)
    except ValueError:
        raise raw.MeasureError(f"SIGNOFF_VDD is not a supply voltage ({text!r})") from None


def measure(folder):
    record = raw.Record(folder / FILE)
    time = record.time(TIMING.read_time(STEP_FRAME), f"the read of frame {STEP_FRAME}")
    v_out = record.real("v(out)")
    v_clamp = record.real("v(vclamp)")

    # Sequencer in d_cosim
    cosim.check_log(folder / LOG)
    cosim.check_edges(record.path, "v(sample)", time, record.real("v(sample)"),
                      0.5 * supply(), TIMING.sample_edges(time[-1]))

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
