# ------------------------------------------------------------------------------
# frames.py    frame and read timing of the transient benches
# ------------------------------------------------------------------------------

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
