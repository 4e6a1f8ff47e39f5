# ------------------------------------------------------------------------------
# frames.py    frame and read timing of the transient benches
# ------------------------------------------------------------------------------

from typing import NamedTuple

CYCLE         = 1e-6
FRAME_CYCLES  = 16
READ_CYCLE    = 5
RST_CYCLE     = 5
SAMPLE_CYCLE  = 6
CLAMP_CYCLE   = 7
HOLD_CYCLE    = 15
RELEASE_DELAY = 0.5e-6


class Timing:
    def __init__(self, t0):
        self.t0 = t0

    def cycle_start(self, frame, cycle=0):
        return self.t0 + (FRAME_CYCLES * frame + cycle) * CYCLE

    def frame_start(self, frame):
        return self.cycle_start(frame)

    def hold_start(self, frame):
        return self.cycle_start(frame, HOLD_CYCLE)

    def input_start(self, frame):
        return self.cycle_start(frame - 1, HOLD_CYCLE) + 0.5 * CYCLE

    def clamp_time(self, frame):
        # Just before clamp opens at the end of cycle 6, where v2 is released
        return self.cycle_start(frame, CLAMP_CYCLE) - 0.05 * CYCLE

    def read_time(self, frame):
        return self.cycle_start(frame + 1, READ_CYCLE) + 0.5 * CYCLE

    def sample_edges(self, stop):
        # sample closes in cycle 6 and opens at the start of cycle 15
        edges, frame = [], 0
        while self.cycle_start(frame, SAMPLE_CYCLE) < stop:
            edges += [self.cycle_start(frame, SAMPLE_CYCLE), self.hold_start(frame)]
            frame += 1
        return [edge for edge in edges if edge < stop]

    @property
    def release(self):
        return self.t0 + RELEASE_DELAY


# Bench timing
CHANNEL = Timing(1.5e-6)
OFFSET  = Timing(1.5e-6)
STARTUP = Timing(11.5e-6)


# ------------------------------------------------------------------------------
# Gain ranges
# ------------------------------------------------------------------------------
# Cycles as above: rst is low from rst_cycle, clamp falls (first sample) at the
# start of clamp_cycle and sample falls (second sample) at the start of
# hold_cycle. Code 3 decodes as code 0.
class Range(NamedTuple):
    frame_cycles: int
    rst_cycle:    int
    clamp_cycle:  int
    hold_cycle:   int
    full_scale:   float
    gain:         float

    @property
    def window(self):
        return (self.hold_cycle - self.clamp_cycle) * CYCLE


RANGES = {
    0: Range(16, 5,  7,  15, 6e-9, 50e6),
    1: Range(32, 13, 15, 31, 3e-9, 100e6),
    2: Range(16, 9,  11, 15, 9e-9, 25e6),
}
RANGES[3] = RANGES[0]
