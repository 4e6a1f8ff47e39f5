# ------------------------------------------------------------------------------
# test_measure_channel.py    channel and offset figures on known records
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from raktia import channel, frames, offset

CLAMP_OFFSET = 0.47e-3
READ_ERROR   = (0.0094 + 0.36) / 6 * 100


def channel_figures(records, folder, capsys):
    assert channel.main(["channel", str(folder)]) == 0
    return records.figures_of(capsys.readouterr().out)


# ------------------------------------------------------------------------------
# Ideal records
# ------------------------------------------------------------------------------

def test_ngspice_staircase(records, tmp_path, capsys):
    records.run_ngspice("channel_staircase.cir", tmp_path)
    result = channel_figures(records, tmp_path, capsys)
    assert result["gain_mohm"] == pytest.approx(47, abs=0.01)
    assert result["inl_pct"] < 1e-3
    assert result["read_error_pct"] == pytest.approx(READ_ERROR, abs=1e-3)
    assert result["offset_pa"] == pytest.approx(10, abs=0.01)
    assert result["power_uw"] == pytest.approx(27, abs=0.05)
    assert result["v1_settle_mv"] == pytest.approx(0, abs=1e-3)


def test_written_staircase(records, tmp_path, capsys):
    records.transient_record(tmp_path / "channel.raw", frames.CHANNEL, records.channel_levels(47),
                             clamp=records.MID + CLAMP_OFFSET)
    result = channel_figures(records, tmp_path, capsys)
    assert result["gain_mohm"] == pytest.approx(47, abs=0.01)
    assert result["inl_pct"] < 1e-3
    assert result["read_error_pct"] == pytest.approx(READ_ERROR, abs=1e-3)
    assert result["offset_pa"] == pytest.approx(10, abs=0.01)
    assert result["power_uw"] == pytest.approx(27, abs=0.01)


def test_scaled_record_doubles_gain(records, tmp_path, capsys):
    records.transient_record(tmp_path / "channel.raw", frames.CHANNEL, records.channel_levels(47),
                             scale=2.0)
    gain = channel_figures(records, tmp_path, capsys)["gain_mohm"]
    assert gain == pytest.approx(94, abs=0.02)
    assert not 40 <= gain <= 60


def test_rising_record_gives_negative_gain(records, tmp_path, capsys):
    records.transient_record(tmp_path / "channel.raw", frames.CHANNEL, records.channel_levels(-47))
    assert channel_figures(records, tmp_path, capsys)["gain_mohm"] == pytest.approx(-47, abs=0.01)


def test_late_update_is_caught(records, tmp_path, capsys):
    # The held value changes in cycle 7 of the next frame, after the read.
    late = frames.FRAME_CYCLES + 7
    records.transient_record(tmp_path / "channel.raw", frames.CHANNEL, records.channel_levels(47),
                             update_cycle=late)
    result = channel_figures(records, tmp_path, capsys)
    assert not (40 <= result["gain_mohm"] <= 60 and result["inl_pct"] <= 1)


def test_branch_name_accepted(records, tmp_path, capsys):
    records.transient_record(tmp_path / "channel.raw", frames.CHANNEL, records.channel_levels(47),
                             current_name="vdd#branch")
    assert channel_figures(records, tmp_path, capsys)["power_uw"] == pytest.approx(27, abs=0.01)


# ------------------------------------------------------------------------------
# Worst frame
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_worst_frame_either_end(records, tmp_path, capsys, sign):
    records.transient_record(tmp_path / "channel.raw", frames.CHANNEL, records.channel_levels(47),
                             clamp=records.MID + sign * CLAMP_OFFSET)
    result = channel_figures(records, tmp_path, capsys)
    assert result["read_error_pct"] == pytest.approx(READ_ERROR, abs=1e-3)


@pytest.mark.parametrize("bumps_mv", [(3.0, 1.0), (1.0, 3.0)])
def test_worst_frame_in_both_orders(bumps_mv):
    currents = channel.CURRENTS_NA
    v_out = 0.9 - 0.05 * currents
    v_clamp = np.full(currents.size, 0.9)
    v_clamp[[2, 5]] += np.array(bumps_mv) * 1e-3
    forward = channel.figures(currents, v_out, v_clamp)["read_error_pct"]
    backward = channel.figures(currents[::-1], v_out[::-1], v_clamp[::-1])["read_error_pct"]
    assert forward == pytest.approx(1.0)
    assert backward == pytest.approx(1.0)


# ------------------------------------------------------------------------------
# Sign-off entry
# ------------------------------------------------------------------------------

def test_module_prints_figures_only(records, tmp_path):
    records.transient_record(tmp_path / "channel.raw", frames.CHANNEL, records.channel_levels(47))
    result = records.run_module("channel", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "=" not in result.stderr
    assert set(records.figures_of(result.stdout)) == {
        "gain_mohm", "inl_pct", "read_error_pct", "offset_pa", "power_uw", "v1_settle_mv"}


def test_offset_bench(records, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    levels = records.channel_levels(47, [0, 6])
    records.transient_record(tmp_path / "offset.raw", frames.OFFSET, levels,
                             clamp=records.MID + CLAMP_OFFSET)
    records.ngspice_log(tmp_path)
    assert offset.main(["offset", str(tmp_path)]) == 0
    result = records.figures_of(capsys.readouterr().out)
    assert result["gain_mohm"] == pytest.approx(47, abs=0.01)
    assert result["offset_pa"] == pytest.approx(10, abs=0.01)


@pytest.mark.parametrize("settle_mv", [0.8, -2.5])
def test_settle_at_first_sample(records, tmp_path, capsys, settle_mv):
    records.transient_record(tmp_path / "channel.raw", frames.CHANNEL, records.channel_levels(47),
                             settle_mv=settle_mv)
    assert channel.main(["channel", str(tmp_path)]) == 0
    result = records.figures_of(capsys.readouterr().out)
    assert result["v1_settle_mv"] == pytest.approx(settle_mv, abs=1e-6)


def test_clamp_taken_where_v2_is_released(records, tmp_path, capsys):
    # The reference node moves by 3 mV in cycles 2 to 5, while v1 steps, and is
    # back at its level when clamp opens
    records.transient_record(tmp_path / "channel.raw", frames.CHANNEL, records.channel_levels(47),
                             clamp=records.MID + CLAMP_OFFSET, clamp_bump=3e-3)
    result = channel_figures(records, tmp_path, capsys)
    assert result["offset_pa"] == pytest.approx(10, abs=0.01)
