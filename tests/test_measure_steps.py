# ------------------------------------------------------------------------------
# test_measure_steps.py    settling figures of the step bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from raktia import steps

TAU = 0.1e-6


def record(records, folder, left=(0.5, -1.2), reset_amplitude=(0.2, -0.5), ring=False, stuck=0.0):
    time = np.unique(np.concatenate([np.arange(0, 36.2e-6, 2e-9), [6.95e-6, 22.95e-6]]))
    v1 = np.full(time.size, 0.6)
    inp = np.full(time.size, 0.6)
    ptop = np.full(time.size, 1.50)

    # Servo: 20 mV up at 2 us, first-order
    after = time >= 2e-6
    ptop[after] += 0.02 * (1 - np.exp(-(time[after] - 2e-6) / TAU))

    # Ramps from 5 and 21 us, off their line by a decaying error
    for start, error, slope in ((5e-6, left[0], -0.04e6), (21e-6, left[1], 0.04e6)):
        inside = (time >= start) & (time < start + 11e-6)
        t = time[inside] - start
        decay = error * 1e-3 * np.exp(-(t - 1.95e-6) / 0.3e-6)
        v1[inside] = 0.85 + slope * t + decay

    # Resets from 16 and 32 us back to 0.6
    for start, amplitude in zip((16e-6, 32e-6), reset_amplitude):
        inside = (time >= start) & (time < start + 5e-6) if start < 30e-6 else time >= start
        t = time[inside] - start
        shape = np.cos(2 * np.pi * t / 0.2e-6) if ring else 1.0
        v1[inside] = 0.6 + stuck + amplitude * np.exp(-t / TAU) * shape

    records.write_raw(folder / "steps.raw", {"time": time, "v(v1)": v1, "v(inp)": inp,
                                             "v(xota.ptop)": ptop})


def run(records, folder, capsys, **options):
    record(records, folder, **options)
    status = steps.main(["steps", str(folder)])
    return status, records.figures_of(capsys.readouterr().out)


@pytest.mark.parametrize("left", [(0.5, -1.2), (-1.2, 0.5)])
def test_ramp_left_takes_larger_in_either_order(records, tmp_path, capsys, left):
    status, result = run(records, tmp_path, capsys, left=left)
    assert status == 0
    assert result["ramp_left_mv"] == pytest.approx(-1.2, abs=1e-3)


@pytest.mark.parametrize("amplitudes", [(0.2, -0.5), (-0.5, 0.2)])
def test_reset_settle_of_first_order_step(records, tmp_path, capsys, amplitudes):
    status, result = run(records, tmp_path, capsys, reset_amplitude=amplitudes)
    assert status == 0
    expected = TAU * np.log(0.5 / 1e-3) * 1e6
    assert result["reset_settle_us"] == pytest.approx(expected, abs=0.005)
    assert result["reset_swings"] == 0
    servo = TAU * np.log(0.02 / 1e-3) * 1e6
    assert result["servo_settle_us"] == pytest.approx(servo, abs=0.005)


def test_ringing_is_counted(records, tmp_path, capsys):
    status, result = run(records, tmp_path, capsys, ring=True)
    assert status == 0
    assert result["reset_swings"] >= 6


def test_latched_output_reads_far_from_vref(records, tmp_path, capsys):
    status, result = run(records, tmp_path, capsys, stuck=0.5)
    assert status == 0
    assert result["reset_level_mv"] == pytest.approx(500, abs=0.01)
