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
    assert result["parting_mv"] == pytest.approx(2.0, abs=1e-6)


def test_parting_under_limit_keeps_gain(records, tmp_path, capsys):
    status, result = run(records, tmp_path, capsys, (3000, 3000, 3000), hysteresis=10e-6)
    assert status == 0
    assert result["dc_gain_db"] > 40
    assert result["parting_mv"] == pytest.approx(0.01, abs=1e-6)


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
