# ------------------------------------------------------------------------------
# test_measure_ota.py    OTA gain, window and hysteresis rules
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from raktia import ota, raw


def run(records, folder, capsys, gains, **options):
    records.ota_records(folder, gains, **options)
    status = ota.main(["ota", str(folder)])
    return status, records.figures_of(capsys.readouterr().out)


def test_healthy(records, tmp_path, capsys):
    status, result = run(records, tmp_path, capsys, (3000, 3000, 3000))
    assert status == 0
    expected = 20 * np.log10(records.ota_expected_gain(3000))
    assert result["dc_gain_db"] == pytest.approx(expected, abs=1e-3)
    assert result["dc_gain_db"] > 40
    assert result["parting_mv"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("gains", [(1000, 3000, 2000), (2000, 3000, 1000), (3000, 1000, 2000)])
def test_smallest_gain_in_any_order(records, tmp_path, capsys, gains):
    status, result = run(records, tmp_path, capsys, gains)
    assert status == 0
    expected = 20 * np.log10(records.ota_expected_gain(1000))
    assert result["dc_gain_db"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("gains", [(-3000, 3000, 3000), (3000, 3000, -3000), (-3000, -3000, -3000)])
def test_reversed_sign_reads_zero(records, tmp_path, capsys, gains):
    status, result = run(records, tmp_path, capsys, gains)
    assert status == 0
    assert result["dc_gain_db"] == 0


def test_parting_sweeps_read_zero(records, tmp_path, capsys):
    status, result = run(records, tmp_path, capsys, (3000, 3000, 3000), hysteresis=2e-3)
    assert status == 0
    assert result["dc_gain_db"] == 0
    # taken at equal out - inn, so a step across a gain of 1000 reads 0.1% short
    assert result["parting_mv"] == pytest.approx(2.0, rel=0.01)


def test_parting_under_limit_keeps_gain(records, tmp_path, capsys):
    status, result = run(records, tmp_path, capsys, (3000, 3000, 3000), hysteresis=10e-6)
    assert status == 0
    assert result["dc_gain_db"] > 40
    assert result["parting_mv"] == pytest.approx(0.01, rel=0.01)


@pytest.mark.parametrize("window", [(0.40, 1.30), (0.55, 1.10)])
def test_window_edges(records, tmp_path, capsys, window):
    status, result = run(records, tmp_path, capsys, (3000, 3000, 3000), window=window)
    assert status == 0
    assert result["window_low_v"] == pytest.approx(window[0], abs=0.041)
    assert result["window_high_v"] == pytest.approx(window[1], abs=0.041)


def test_window_closed_at_vpre(records, tmp_path, capsys):
    status, result = run(records, tmp_path, capsys, (3000, 3000, 3000), window=(0.95, 1.30))
    assert status == 0
    assert result["window_low_v"] == result["window_high_v"] == pytest.approx(ota.VPRE)


def test_even_sweep_uses_middle_pair(records, tmp_path):
    sweep = np.linspace(-1e-3, 1e-3, 10)
    records.write_raw(tmp_path / "even.raw", {
        "v(v-sweep)": sweep, "v(out)": 0.9 - 500 * sweep - 1e5 * sweep ** 2,
        "v(inn)": 0.9 + sweep, "v(inp)": np.full(sweep.size, 0.9)}, plot="DC transfer characteristic")
    gain = ota.middle_gain(raw.Record(tmp_path / "even.raw"))
    assert gain == pytest.approx(500 + 1e5 * (sweep[4] + sweep[5]))


def test_short_sweep_fails(records, tmp_path, capsys):
    records.ota_records(tmp_path, (3000, 3000, 3000))
    record = raw.Record(tmp_path / "ota_sweep.raw")
    keep = record.real("time") < 0.5 * record.real("time")[-1]
    records.write_raw(tmp_path / "ota_sweep.raw", {
        name: record.real(name)[keep] for name in ("time", "v(out)", "v(inn)")})
    assert ota.main(["ota", str(tmp_path)]) != 0


def test_lag_of_the_loop_reads_no_parting(records, tmp_path, capsys):
    # A loop that lags the ramp leaves each point on the OTA's DC curve, at a
    # shift out - fb that differs from out - inn; out - inn recovers the curve.
    records.ota_records(tmp_path, (3000, 3000, 3000))
    record = raw.Record(tmp_path / "ota_sweep.raw")
    time, v_out, v_inn = (record.real(name) for name in ("time", "v(out)", "v(inn)"))
    index = np.arange(time.size)
    turn = np.argmax(v_out)
    rising = index <= turn
    # 20 mV at mid-branch and none at the held ends, behind the ramp each way
    phase = np.where(rising, index / turn, (index - turn) / (time.size - 1 - turn))
    lag = np.where(rising, -20e-3, 20e-3) * np.sin(np.pi * phase)
    order = np.argsort(v_out[rising])
    records.write_raw(tmp_path / "ota_sweep.raw", {
        "time": time, "v(out)": v_out + lag,
        "v(inn)": np.interp(v_out + lag, v_out[rising][order], v_inn[rising][order])})
    status = ota.main(["ota", str(tmp_path)])
    result = records.figures_of(capsys.readouterr().out)
    # read at equal out - fb, the 20 mV would part the branches by 0.2 mV where
    # the gain is 100; what is left is the interpolation across the kinks
    assert status == 0
    assert result["parting_mv"] < 0.2 * ota.PARTING_LIMIT * 1e3
    assert result["dc_gain_db"] > 40


def test_points_behind_a_backward_step_are_dropped():
    shift = np.array([0.0, 1.0, 2.0, 1.5, 1.8, 2.5, 2.4, 3.0])
    assert list(ota.ahead(shift)) == [True, True, True, False, False, True, False, True]
    assert np.all(np.diff(shift[ota.ahead(shift)]) > 0)


# ------------------------------------------------------------------------------
# Fold onset
# ------------------------------------------------------------------------------

def folded_branch(knee, outer_gain, side):
    """inn of a gain of 1000 that falls to outer_gain beyond knee V from vpre."""
    v_out = np.arange(0.35, 1.35 + 1e-9, 0.005)
    excursion = side * (v_out - ota.VPRE)
    v_inn = 0.64 - v_out / 1000
    beyond = np.clip(excursion - knee, 0, None)
    v_inn -= side * beyond * (1 / outer_gain - 1 / 1000)
    return v_out, v_inn


@pytest.mark.parametrize("side", [1, -1])
def test_fold_onset_each_side(side):
    c_in, c1 = 170e-15, 139e-15
    branch = folded_branch(0.45, 20, side)
    low, high = ota.fold(branch, c_in, c1)
    limit = ota.FOLD_SHARE * ota.FULL_SCALE * ota.WINDOW_TIME / c1
    factor = 1 + (c_in + ota.OTHER_C) / c1
    expected = 0.45 + limit / (factor * (1 / 20 - 1 / 1000))
    folded, straight = (high, low) if side == 1 else (low, high)
    assert folded == pytest.approx(expected, abs=1e-4)
    # the other side never reaches the limit and reads the sweep's end
    assert straight == pytest.approx(0.5, abs=0.006)


def test_fold_inside_the_inl_edge_reads_the_edge():
    v_out, v_inn = folded_branch(0.40, 5, 1)
    low, high = ota.fold((v_out, v_inn), 170e-15, 139e-15)
    assert high == pytest.approx(ota.INL_EDGE, abs=0.006)


def test_healthy_record_prints_fold(records, tmp_path, capsys):
    status, result = run(records, tmp_path, capsys, (3000, 3000, 3000), window=(0.30, 1.40))
    assert status == 0
    assert result["fold_low_mv"] == pytest.approx(500, abs=6)
    assert result["fold_high_mv"] == pytest.approx(500, abs=6)


def test_latched_reads_no_fold(records, tmp_path, capsys):
    status, result = run(records, tmp_path, capsys, (-3000, 3000, 3000))
    assert status == 0
    assert result["fold_low_mv"] == result["fold_high_mv"] == 0
