# ------------------------------------------------------------------------------
# test_measure_errors.py    missing, garbled and short raw files
# ------------------------------------------------------------------------------

import pytest

from raktia import frames

BENCHES = {
    "channel":   "channel.raw",
    "offset":    "offset.raw",
    "startup":   "startup.raw",
    "ota":       "ota_lo.raw",
    "stability": "stability_reset_v.raw",
    "steps":     "steps.raw",
}


def assert_clear_failure(result, file_name, reason):
    assert result.returncode != 0
    assert "=" not in result.stdout + result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert file_name in lines[0]
    assert reason in lines[0]


def channel_record(records, folder, **options):
    return records.transient_record(folder / "channel.raw", frames.CHANNEL,
                                    records.channel_levels(47), **options)


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_missing_file(records, tmp_path, bench):
    result = records.run_module(bench, tmp_path)
    assert_clear_failure(result, BENCHES[bench], "no such file")


def test_missing_run_folder_setting(records):
    result = records.run_module("channel", "")
    assert_clear_failure(result, "SIGNOFF_DIR", "not set")


def test_garbled_file(records, tmp_path):
    (tmp_path / "channel.raw").write_bytes(b"\x00\x13 not a raw file \xff" * 40)
    assert_clear_failure(records.run_module("channel", tmp_path), "channel.raw", "not a readable raw file")


def test_truncated_file(records, tmp_path):
    path = channel_record(records, tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) * 2 // 3])
    assert_clear_failure(records.run_module("channel", tmp_path), "channel.raw", "not a readable raw file")


def test_cut_before_last_read(records, tmp_path):
    channel_record(records, tmp_path, end=frames.CHANNEL.read_time(7) - 0.2e-6)
    assert_clear_failure(records.run_module("channel", tmp_path), "channel.raw", "before the read of frame 7")


def test_cut_before_startup_read(records, tmp_path):
    levels = [0.759] * 3 + [1.041, 0.759]
    records.transient_record(tmp_path / "startup.raw", frames.STARTUP, levels,
                             end=frames.STARTUP.read_time(4) - 1e-6)
    assert_clear_failure(records.run_module("startup", tmp_path), "startup.raw", "before the read of frame 4")


@pytest.mark.parametrize("vector", ["v(vclamp)", "i(vdd)", "v(vdd)"])
def test_missing_vector(records, tmp_path, vector):
    channel_record(records, tmp_path, drop=[vector])
    assert_clear_failure(records.run_module("channel", tmp_path), "channel.raw", "no vector")


def test_missing_slow_sweep(records, tmp_path):
    records.ota_records(tmp_path, (3000, 3000, 3000))
    (tmp_path / "ota_sweep.raw").unlink()
    assert_clear_failure(records.run_module("ota", tmp_path), "ota_sweep.raw", "no such file")


def test_missing_inn_vector(records, tmp_path):
    records.ota_records(tmp_path, (3000, 3000, 3000))
    records.write_raw(tmp_path / "ota_sweep.raw", {"time": [0.0, 0.1], "v(out)": [0.6, 0.7]})
    assert_clear_failure(records.run_module("ota", tmp_path), "ota_sweep.raw", "no vector")


def test_equals_sign_in_folder_name(records, tmp_path):
    folder = tmp_path / "corner=tt"
    folder.mkdir()
    assert_clear_failure(records.run_module("channel", folder), "channel.raw", "no such file")
