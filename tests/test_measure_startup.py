# ------------------------------------------------------------------------------
# test_measure_startup.py    readiness rules after the supply ramp
# ------------------------------------------------------------------------------

import pytest

from raktia import frames, startup

TIMING = frames.STARTUP
HIGH   = 0.9 + 0.047 * 3
LOW    = 0.9 - 0.047 * 3


def run(records, folder, capsys, levels):
    records.transient_record(folder / "startup.raw", TIMING, levels, first=0.0)
    status = startup.main(["startup", str(folder)])
    captured = capsys.readouterr()
    return status, records.figures_of(captured.out), captured.err


def ready_after(frame):
    return (TIMING.read_time(frame) - TIMING.release) * 1e6


def test_good_start(records, tmp_path, capsys):
    status, result, _ = run(records, tmp_path, capsys, [1.5, LOW, LOW, HIGH, LOW])
    assert status == 0
    assert result["ready_us"] == pytest.approx(ready_after(1))
    assert result["ready_us"] == pytest.approx(37.0)
    assert result["gain_mohm"] == pytest.approx(47, abs=0.01)


def test_late_start(records, tmp_path, capsys):
    status, result, _ = run(records, tmp_path, capsys, [1.5, 1.2, LOW + 0.004, HIGH, LOW])
    assert status == 0
    assert result["ready_us"] == pytest.approx(53.0)
    assert result["ready_us"] > 40


def test_within_one_percent_counts(records, tmp_path, capsys):
    band = 0.01 * 12 * 0.047
    levels = [LOW + 1.5 * band, LOW + 0.9 * band, LOW, HIGH, LOW]
    status, result, _ = run(records, tmp_path, capsys, levels)
    assert status == 0
    assert result["ready_us"] == pytest.approx(ready_after(1))


@pytest.mark.parametrize("levels", [
    pytest.param([1.8] * 5, id="stuck"),
    pytest.param([HIGH, HIGH, HIGH, LOW, HIGH], id="reversed"),
    pytest.param([LOW, LOW, LOW, 0.9 + 0.15 * 3, 0.9 - 0.15 * 3], id="gain_too_high"),
    pytest.param([1.5, 1.4, 1.3, HIGH, LOW], id="not_settled_by_frame_2"),
])
def test_failed_start(records, tmp_path, capsys, levels):
    status, result, error = run(records, tmp_path, capsys, levels)
    assert status != 0
    assert not result
    assert "startup.raw" in error
    assert "=" not in error
    assert len(error.strip().splitlines()) == 1
