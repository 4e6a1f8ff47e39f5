# ------------------------------------------------------------------------------
# test_measure_ranges.py    ranges bench schedule and figures on known records
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from raktia import frames, ranges

VDD   = 1.8
MID   = 0.9
EDGE  = 1e-9
GAINS = {0: 47e6, 1: 93e6, 2: 24e6}


# ------------------------------------------------------------------------------
# Schedule and deck
# ------------------------------------------------------------------------------

def test_deck_is_the_generators():
    assert ranges.DECK.read_text() == ranges.deck(ranges.schedule())


def test_frames_follow_each_other():
    plan = ranges.schedule()
    assert [frame.code for frame in plan] == [code for code in ranges.CODES for _ in ranges.LEVELS]
    for before, frame in zip(plan, plan[1:]):
        assert frame.start == pytest.approx(before.stop)
    assert plan[len(ranges.LEVELS)].timing.frame_cycles == 32


def test_steps_fall_in_the_last_cycle_of_a_frame():
    plan = ranges.schedule()
    current, _ = ranges.stimulus(plan)
    steps = [time for time, _ in current[1::2]]
    for frame, step in zip(plan[1:], steps):
        last = frame.start - frames.CYCLE
        assert last < step < frame.start


def test_codes_change_in_the_middle_of_the_frame_before():
    plan = ranges.schedule()
    _, codes = ranges.stimulus(plan)
    changes = [time for time, _ in codes[0][1::2]]
    lasts = [before for before, frame in zip(plan, plan[1:]) if frame.code != before.code]
    assert len(changes) == len(lasts) == 2
    for change, frame in zip(changes, lasts):
        assert change == pytest.approx(frame.cycle(ranges.CHANGE_CYCLE))


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def held(plan, fold=None):
    # out of each frame from its second sample to the next frame's first sample
    reads = []
    for frame in plan:
        value = MID - GAINS[frame.code] * frame.current
        if fold is not None and abs(frame.level) > 1:
            value = fold(frame, value)
        reads.append(value)
    return reads


def write_record(records, folder, plan, reads, marked, valid_shift=0.0):
    stop = ranges.stop_time(plan)

    def step(wave, time, level):
        wave.append((time, level))

    events = {"out": [], "over": [], "valid": [], "sample": []}
    for index, frame in enumerate(plan):
        step(events["sample"], frame.cycle(frame.timing.clamp_cycle - 1) + 4e-9, VDD)
        step(events["sample"], frame.cycle(frame.timing.hold_cycle) + 4e-9, 0.0)
        step(events["out"], frame.cycle(frame.timing.hold_cycle), reads[index])
        flagged = index > 0 and marked[index - 1]
        step(events["over"], frame.start + 4e-9, VDD if flagged else 0.0)
        good = index > 0 and plan[index - 1].code == frame.code
        step(events["valid"], frame.start + 4e-9 + valid_shift, VDD if good else 0.0)
        step(events["valid"], frame.cycle(5) + 4e-9, 0.0)
    step(events["over"], plan[-1].stop + 4e-9, VDD if marked[-1] else 0.0)

    grid = np.unique(np.concatenate([np.linspace(0, stop, 20001)] +
                                    [[t, t + EDGE] for wave in events.values() for t, _ in wave]))

    def wave(name, start):
        level = np.full(grid.size, start)
        for time, value in events[name]:
            level[grid >= time + EDGE] = value
        return level

    vectors = {
        "time":      grid,
        "v(out)":    wave("out", MID),
        "v(vclamp)": np.full(grid.size, MID),
        "v(vref)":   np.full(grid.size, 0.64),
        "v(sample)": wave("sample", 0.0),
        "v(valid)":  wave("valid", 0.0),
        "v(over)":   wave("over", 0.0),
        "v(iin)":    np.full(grid.size, 0.64),
        "v(xdut.v1)": np.full(grid.size, 0.64),
    }
    records.write_raw(folder / ranges.FILE, vectors)
    records.ngspice_log(folder)


def run(records, folder, capsys):
    assert ranges.main(["ranges", str(folder)]) == 0
    return records.figures_of(capsys.readouterr().out)


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_linear_record(records, tmp_path, capsys):
    plan = ranges.schedule()
    marked = [abs(frame.level) > 1.5 for frame in plan]
    write_record(records, tmp_path, plan, held(plan), marked)
    result = run(records, tmp_path, capsys)
    for code in ranges.CODES:
        assert result[f"gain_r{code}_mohm"] == pytest.approx(GAINS[code] * 1e-6, rel=1e-4)
        assert result[f"inl_r{code}_pct"] < 1e-3
        assert result[f"marked_in_range_r{code}"] == 0
        assert result[f"unmarked_error_r{code}_pct"] < 1e-3
        assert result[f"marked_r{code}"] == 6
    assert result["valid_errors"] == 0


def test_unmarked_fold_is_an_error(records, tmp_path, capsys):
    plan = ranges.schedule()
    marked = [abs(frame.level) > 5 for frame in plan]
    write_record(records, tmp_path, plan, held(plan, fold=lambda frame, value: MID), marked)
    result = run(records, tmp_path, capsys)
    assert result["unmarked_error_r0_pct"] == pytest.approx(200, rel=1e-3)
    assert result["recovery_error_r0_pct"] < 1e-3


def test_marked_frame_within_full_scale_is_counted(records, tmp_path, capsys):
    plan = ranges.schedule()
    marked = [abs(frame.level) > 1.5 or frame.level == 1.0 for frame in plan]
    write_record(records, tmp_path, plan, held(plan), marked)
    result = run(records, tmp_path, capsys)
    assert [result[f"marked_in_range_r{code}"] for code in ranges.CODES] == [1, 1, 1]


def test_valid_of_the_wrong_frame_is_counted(records, tmp_path, capsys):
    plan = ranges.schedule()
    marked = [abs(frame.level) > 1.5 for frame in plan]
    write_record(records, tmp_path, plan, held(plan), marked, valid_shift=3e-6)
    assert run(records, tmp_path, capsys)["valid_errors"] > 0
