# ------------------------------------------------------------------------------
# test_model.py    channel model on parameters with known answers
# ------------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from conftest import write_raw
from raktia import blocks, model, noise, raw

C1 = 160e-15


def ideal(**changes):
    # A channel with an OTA of gain 1e6, a lossless sampler and buffer and no
    # lags: 8 us over 160 fF is 50 MOhm
    v1 = np.linspace(-1.0, 3.0, 401)
    values = dict(
        vdd=1.8, kelvin=300.15, c1=C1, c_in=0.0, c2=2e-12, c_h=60e-15, c_p=20e-15,
        c_island=2.08e-12, c_hold=80e-15, a_s=1.0, clamp_lag=0.0,
        hold_lag=(np.array([-0.3, 0.3]), np.array([0.0, 0.0])),
        clamp_injection=0.0, sample_injection=0.0,
        ota_out=v1, ota_in=0.64 - (v1 - 0.85) / 1e6, ota_range=(-1.0, 3.0),
        buffer_in=v1, buffer_out=v1.copy(), buffer_range=(-1.0, 3.0), a_b=1.0,
        tau=0.3e-6, v1_first=0.85, v1_drift=(np.array([0.0, 8e-6]), np.zeros(2)), v1_leak=0.0,
        cds_noise=0.0, hold_noise=0.0,
    )
    values.update(changes)
    return blocks.Parameters(**values)


def railed(**changes):
    # The ideal channel with an OTA whose transfer ends at 0.35 and 1.35 V, as
    # far as the model's OTA run reaches
    v1 = np.linspace(0.35, 1.35, 101)
    values = dict(ota_out=v1, ota_in=0.64 - (v1 - 0.85) / 1e3, ota_range=(0.35, 1.35))
    values.update(changes)
    return ideal(**values)


# ------------------------------------------------------------------------------
# Conversion gain
# ------------------------------------------------------------------------------

def test_ideal_channel_converts_at_window_over_c1():
    gain, offset = model.model_gain(ideal())
    assert gain == pytest.approx(50.0, rel=1e-3)
    assert abs(offset) < 1.0


def test_half_c1_doubles_the_gain():
    gain, _ = model.model_gain(ideal(c1=C1 / 2))
    assert gain == pytest.approx(100.0, rel=1e-3)


def test_positive_current_drives_the_output_down():
    out, clipped, over = model.frame(ideal(), np.array([-6e-9, 6e-9]))
    assert not clipped.any() and not over.any()
    assert out[0] > 0.9 > out[1]


def test_finite_gain_error_follows_beta_a():
    gain_db = 40.0
    a = 10 ** (gain_db / 20)
    v1 = np.linspace(-1.0, 3.0, 401)
    p = ideal(c_in=4 * C1, ota_in=0.64 - (v1 - 0.85) / a)
    gain, _ = model.model_gain(p)
    assert gain == pytest.approx(50.0 / (1 + 1 / (p.beta * a)), rel=1e-3)


def test_sampler_and_buffer_scale_the_gain():
    v1 = np.linspace(-1.0, 3.0, 401)
    gain, _ = model.model_gain(ideal(a_s=0.95, buffer_out=0.99 * (v1 - 0.9) + 0.9))
    assert gain == pytest.approx(50.0 * 0.95 * 0.99, rel=1e-3)


def test_lags_lengthen_the_window():
    lag = (np.array([-0.3, 0.3]), np.array([400e-9, 400e-9]))
    gain, _ = model.model_gain(ideal(hold_lag=lag, clamp_lag=80e-9))
    assert gain == pytest.approx(50.0 * (1 + 400e-9 / model.WINDOW + 80e-9 / model.WINDOW), rel=1e-3)


def test_flat_output_fails():
    v1 = np.linspace(-1.0, 3.0, 401)
    with pytest.raises(raw.MeasureError):
        model.model_gain(ideal(buffer_out=np.full(v1.size, 0.9)))


# ------------------------------------------------------------------------------
# Clipping and range
# ------------------------------------------------------------------------------

def test_buffer_range_clips_and_is_counted():
    p = ideal(buffer_range=(0.7, 1.1))
    _, clipped, _ = model.frame(p, np.array([-6e-9, 0.0, 6e-9]))
    assert list(clipped) == [True, False, True]
    with pytest.raises(raw.MeasureError):
        model.model_gain(p)


def test_input_range_meets_the_ota_range():
    low, high = model.input_range(ideal(ota_range=(0.55, 1.15)))
    # v1 starts 2 us before the first sample and ends at the second, 10 us on
    assert high == pytest.approx(-low, rel=1e-3)
    assert high == pytest.approx(0.3 * C1 / (model.WINDOW + 2e-6 - 0.3e-6), rel=2e-2)


def test_drift_goes_on_at_its_late_slope():
    p = ideal(v1_drift=(np.array([0.0, 8e-6]), np.array([0.0, 1e-3])), v1_leak=100.0)
    assert model.rest(p, 4e-6) == pytest.approx(0.85 + 0.5e-3)
    assert model.rest(p, 16e-6) == pytest.approx(0.85 + 1e-3 + 0.8e-3)


# ------------------------------------------------------------------------------
# Gain ranges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, gain", [(0, 50.0), (1, 100.0), (2, 25.0), (3, 50.0)])
def test_range_window_sets_the_gain(code, gain):
    assert model.model_gain(ideal(), code)[0] == pytest.approx(gain, rel=1e-3)


def test_range_one_doubles_the_gain_with_lags():
    # Lags add a fixed time to each window, so the ratio falls a little under 2
    v1 = np.linspace(-1.0, 3.0, 401)
    lag = (np.array([-0.3, 0.3]), np.array([80e-9, 70e-9]))
    p = ideal(c_in=4 * C1, ota_in=0.64 - (v1 - 0.85) / 500, a_s=0.958, hold_lag=lag,
              clamp_lag=68e-9, tau=0.4e-6)
    ratio = model.model_gain(p, 1)[0] / model.model_gain(p, 0)[0]
    assert ratio == pytest.approx(2.0, rel=0.03)


@pytest.mark.parametrize("code, window", [(0, 8e-6), (1, 16e-6), (2, 4e-6)])
def test_every_range_samples_first_2_us_after_rst(code, window):
    low, high = model.input_range(ideal(ota_range=(0.55, 1.15)), code)
    assert high == pytest.approx(-low, rel=1e-3)
    assert high == pytest.approx(0.3 * C1 / (window + 2e-6 - 0.3e-6), rel=2e-2)


# ------------------------------------------------------------------------------
# Overrange
# ------------------------------------------------------------------------------

def test_over_marks_20_na_and_not_5_9_na():
    _, _, over = model.frame(railed(), np.array([-20e-9, -5.9e-9, 5.9e-9, 20e-9]))
    assert list(over) == [True, False, False, True]


def test_over_follows_the_thresholds():
    # v1 leaves vpre by I (10 us - tau) / (C1 (1 + 1/A)) at the second sample
    low, high = model.over_edges(railed())
    charge = C1 * (1 + 1e-3) / (10e-6 - 0.3e-6)
    assert high == pytest.approx((0.85 - model.OVER_LOW) * charge, rel=1e-4)
    assert low == pytest.approx(-(model.OVER_HIGH - 0.85) * charge, rel=1e-4)


def test_ramp_stops_at_the_rails_and_the_reading_folds():
    p = railed()
    gain, _ = model.model_gain(p)
    currents = np.array([6e-9, 9e-9, 12e-9, 30e-9, 600e-9])
    out, clipped, over = model.frame(p, currents)
    reading = (p.vclamp - out) / (gain * 1e6)
    assert list(over) == [False, True, True, True, True]
    assert list(clipped) == [False, True, True, True, True]
    assert reading[0] == pytest.approx(6e-9, rel=1e-3)
    assert np.all(np.diff(reading[1:]) < 0)
    assert abs(reading[-1]) < 1e-12


@pytest.mark.parametrize("code", [0, 1, 2])
def test_sweep_marks_every_wrong_frame_and_none_in_range(code):
    p = railed()
    gain, offset = model.model_gain(p, code)
    result = model.overrange(p, code, gain, offset)
    assert result["over_in_range"] == 0
    assert result["silent"] == 0
    assert 0 < result["over_count"] < model.SWEEP.size


def test_input_beyond_full_scale_runs_and_is_marked(capsys):
    model.long_record(railed(), 20e-9, 100)
    assert "frames marked over      100 of 100" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_band_rms_of_white_noise():
    sigma = 1e-12
    reading = np.random.default_rng(3).normal(0.0, sigma, 65536)
    expected = sigma * np.sqrt(2 * (model.BAND[1] - model.BAND[0]) / model.FRAME_RATE)
    assert model.band_rms(reading) == pytest.approx(expected, rel=0.05)


def test_band_rms_needs_a_bin_in_band():
    with pytest.raises(raw.MeasureError):
        model.band_rms(np.zeros(16))


# Bands of a synthetic continuous process: one-sided density and line count.
# The white part and the part above half the frame rate span whole half-zones,
# so that their lines alias evenly across the first zone.
FOLD_BANDS = [
    (0.0,     500e3,    1.0,  8000),
    (93.75e3, 156.25e3, 5.0,  3000),
    (10.0,    400.0,    20.0, 500),
]
FOLD_FRAMES = 8192


def sampled_process(seed=11):
    # A sum of cosines at stratified random frequencies and random phases,
    # evaluated at the frame times
    generator = np.random.default_rng(seed)
    times = np.arange(FOLD_FRAMES) / model.FRAME_RATE
    reading = np.zeros(FOLD_FRAMES)
    for low, high, density, count in FOLD_BANDS:
        frequency = low + (np.arange(count) + generator.random(count)) * (high - low) / count
        phase = generator.uniform(0.0, 2 * np.pi, count)
        amplitude = np.sqrt(2 * density * (high - low) / count)
        for start in range(0, count, 500):
            part = slice(start, start + 500)
            reading += amplitude * np.cos(2 * np.pi * np.outer(times, frequency[part]) + phase[part]).sum(axis=1)
    return reading


def fold_spectrum():
    frequency = np.arange(0.5, 500e3 + 1.0, 1.0)
    power = np.zeros_like(frequency)
    for low, high, density, _ in FOLD_BANDS:
        power[(frequency >= low) & (frequency < high)] += density
    return frequency, power


def test_fold_matches_a_long_record_of_the_model():
    expected = np.sqrt(noise.folded(*fold_spectrum()))
    assert model.band_rms(sampled_process()) == pytest.approx(expected, rel=0.15)


def test_fold_check_fails_a_factor_two():
    frequency, power = fold_spectrum()
    reading = model.band_rms(sampled_process())
    for factor in (0.5, 2.0):
        assert reading != pytest.approx(np.sqrt(factor * noise.folded(frequency, power)), rel=0.15)


@pytest.mark.parametrize("code, factor", [(1, np.sqrt(0.5)), (2, 2.0)])
def test_range_noise_against_range_zero(code, factor):
    # The same variance a sample, referred at each range's gain and folded at
    # its own frame rate
    p = ideal(cds_noise=(300e-6) ** 2)
    reference = model.band_rms(model.record(p, 0.0, 65536)[0])
    reading = model.band_rms(model.record(p, 0.0, 65536, code)[0], model.frame_rate(code))
    assert reading / reference == pytest.approx(factor, rel=0.05)


def test_read_noise_reaches_the_input():
    # The CDS read's variance at out (the sample's kT/C among it) and the
    # clamp's kT/C on the island
    p = ideal(cds_noise=(300e-6) ** 2)
    reading, _, _, gain = model.record(p, 0.0, 65536)
    kt = noise.BOLTZMANN * p.kelvin
    expected = np.sqrt(p.cds_noise + kt / p.c_island) / (gain * 1e6)
    expected *= np.sqrt(2 * (model.BAND[1] - model.BAND[0]) / model.FRAME_RATE)
    assert model.band_rms(reading) == pytest.approx(expected, rel=0.05)


# ------------------------------------------------------------------------------
# Requests of make model
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, current, count, code", [
    ("nokit", 5e-9, 4000, 0),
    ("tt", 5e-9, -1, 0),
    ("tt", 5e-9, 0, 0),
    ("tt", 5e-9, "x", 0),
    ("tt", 5e-9, 10, 0),
    ("tt", 5e-9, 20, 1),
    ("tt", float("nan"), 4000, 0),
    ("tt", "abc", 4000, 0),
    ("tt", 5e-9, 4000, "5"),
    ("tt", 5e-9, 4000, "x"),
    ("tt", 5e-9, 4000, ""),
    ("tt", 5e-9, 4000, "-1"),
])
def test_bad_requests_stop(corner, current, count, code):
    with pytest.raises(SystemExit) as stop:
        model.check_request(corner, current, count, code)
    assert "\n" not in str(stop.value)


def test_good_requests_pass():
    assert model.check_request("ss_0C", 5e-9, 4000) == (5e-9, 4000, 0)
    assert model.check_request("tt", "2e-9", "4000", "1") == (2e-9, 4000, 1)
    assert model.check_request("tt", "-6e-7", "40", "1") == (-6e-7, 40, 1)


def test_check_command_takes_a_range():
    assert model.main(["check", "--corner=tt", "--input=-2e-8", "--frames=4000", "--range=2"]) == 0
    with pytest.raises(SystemExit) as stop:
        model.main(["check", "--corner=tt", "--input=2e-9", "--frames=4000", "--range=5"])
    assert "no range '5'" in str(stop.value)


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def test_echoed_value(tmp_path):
    assert blocks.echoed("c1_ff = 162.5\n", "c1_ff", tmp_path) == 162.5


@pytest.mark.parametrize("log", ["", "c1_ff = nan\n", "c1_ff = abc\n", "c1_ff = 1\nc1_ff = 2\n"])
def test_missing_or_garbled_value_fails(tmp_path, log):
    with pytest.raises(blocks.RunError):
        blocks.echoed(log, "c1_ff", tmp_path)


def test_hold_capacitor_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cds_sampler in out vclamp clamp sample vdd vss\n"
                       "xc2 v2 in sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47\n"
                       "xch out vss sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35\n"
                       ".ends cds_sampler\n")
    assert blocks.hold_capacitor(netlist) == "xhold top 0 sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35"


def test_no_hold_capacitor_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt buffer in out vbn vdd vss\n.ends buffer\n")
    with pytest.raises(blocks.RunError):
        blocks.hold_capacitor(netlist)


def test_ota_sweep_that_is_short_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "simulate", lambda *args: "ota_in_ff = 220\n")
    out = np.linspace(0.35, 0.45, 11)
    write_raw(tmp_path / "ota.raw", {"v(v-sweep)": out, "v(out)": out,
                                     "v(inn)": 0.64 - out / 300, "v(inp)": np.full(11, 0.64)},
              plot="DC transfer characteristic")
    with pytest.raises(raw.MeasureError):
        blocks.ota(tmp_path, "header", "netlist")


def test_missing_sampler_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "simulate", lambda *args: "")
    with pytest.raises(raw.MeasureError):
        blocks.sampler(tmp_path, "header", "netlist")


def test_garbled_sampler_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "simulate", lambda *args: "")
    (tmp_path / "sampler.raw").write_bytes(b"Title: x\nNo. Variables: 2\ngarbage")
    with pytest.raises(raw.MeasureError):
        blocks.sampler(tmp_path, "header", "netlist")


def test_parameters_are_complete():
    names = {field.name for field in dataclasses.fields(blocks.Parameters)}
    assert {"c1", "c2", "c_h", "c_p", "a_s", "a_b", "cds_noise", "hold_noise"} <= names
