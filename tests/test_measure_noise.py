# ------------------------------------------------------------------------------
# test_measure_noise.py    noise estimate from synthetic .noise records
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import write_raw
from raktia import noise

KT        = noise.BOLTZMANN * 300.15
FOLD      = 2 * noise.BAND[1] / noise.FRAME_RATE
FREQUENCY = np.logspace(0, 9, 7201)


def ac_point(path, frequency, **vectors):
    write_raw(path, {"frequency": np.array([frequency + 0j]),
                     **{name: np.array([value]) for name, value in vectors.items()}},
              plot="AC Analysis")


def flat(density, corner):
    return np.where(FREQUENCY <= corner, density, 0.0)


def bench(folder, c1=160e-15, transfer=0.95, ota=100e-9, ota_corner=1e6, buffer=None,
          behind=None, clamp_c=2.1e-12, hold_c=80e-15, buffer_gain=0.99):
    buffer = flat(20e-9, 1e6) if buffer is None else buffer
    behind = flat(0.0, 1e6) if behind is None else behind
    omega = 2 * np.pi * noise.GAIN_FREQ
    v1 = 1 / (1j * omega * c1)
    ac_point(folder / "noise_gain.raw", noise.GAIN_FREQ, **{"v(out)": v1 * transfer, "v(v1)": v1})
    omega = 2 * np.pi * noise.PROBE_FREQ
    ac_point(folder / "noise_clamp_c.raw", noise.PROBE_FREQ, **{"v(v3)": 1 / (1j * omega * clamp_c)})
    held = 1 / (1j * omega * hold_c)
    ac_point(folder / "noise_hold_c.raw", noise.PROBE_FREQ, **{"v(v3)": held, "v(out)": held * buffer_gain})
    write_raw(folder / "noise_integrate.raw", {"frequency": FREQUENCY, "onoise_spectrum": flat(ota, ota_corner)},
              plot="Noise Spectral Density Curves")
    write_raw(folder / "noise_buffer.raw", {"frequency": FREQUENCY, "onoise_spectrum": buffer},
              plot="Noise Spectral Density Curves")
    write_raw(folder / "noise_held.raw", {"frequency": FREQUENCY, "onoise_spectrum": behind},
              plot="Noise Spectral Density Curves")


def sine_integral(low, high, delay):
    # Integral of 4 sin^2(pi f delay) from low to high
    primitive = lambda f: 2 * f - np.sin(2 * np.pi * f * delay) / (np.pi * delay)
    return primitive(high) - primitive(low)


def expected(c1=160e-15, transfer=0.95, ota=100e-9, ota_corner=1e6, buffer=20e-9, buffer_corner=1e6,
             behind=0.0, behind_corner=1e6, clamp_c=2.1e-12, hold_c=80e-15, buffer_gain=0.99):
    window = noise.WINDOW
    low, high = noise.BAND
    ota_term = transfer**2 * ota**2 * (sine_integral(low, high, window)
                                       + FOLD * sine_integral(noise.FRAME_RATE / 2, ota_corner, window))
    sampled = (KT / clamp_c + KT / hold_c) * buffer_gain**2 * FOLD
    buffer_term = buffer**2 * ((high - low) + FOLD * (buffer_corner - noise.FRAME_RATE / 2))
    drift = buffer_gain**2 * behind**2 * sine_integral(1.0, behind_corner, noise.HOLD_READ) * FOLD
    gain = window * transfer / c1
    return np.sqrt(ota_term + sampled + buffer_term + drift) / gain * 1e12


@pytest.fixture(autouse=True)
def temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def test_known_answer(tmp_path):
    bench(tmp_path)
    figure = noise.measure(tmp_path)["inoise_pa"]
    assert figure == pytest.approx(expected(), rel=0.01)


def test_gain_enters_once(tmp_path):
    bench(tmp_path, c1=320e-15)
    figure = noise.measure(tmp_path)["inoise_pa"]
    assert figure == pytest.approx(expected(c1=320e-15), rel=0.01)
    assert figure == pytest.approx(2 * expected(), rel=0.01)


def test_folding_of_flicker_and_white(tmp_path):
    # 1/f below and white above: scaling the whole spectrum as if it were
    # white misses the in-band flicker by more than a factor of 2
    corner = 1e6
    flicker, white = 14e-6, 20e-9
    density = np.sqrt(flicker**2 * 10 / FREQUENCY + np.where(FREQUENCY <= corner, white**2, 0.0))
    density = np.where(FREQUENCY <= corner, density, np.sqrt(flicker**2 * 10 / FREQUENCY))
    low, high = noise.BAND
    top = FREQUENCY[-1]
    in_band = flicker**2 * 10 * np.log(high / low) + white**2 * (high - low)
    above = flicker**2 * 10 * np.log(top / (noise.FRAME_RATE / 2)) + white**2 * (corner - noise.FRAME_RATE / 2)
    assert noise.folded(FREQUENCY, density**2) == pytest.approx(in_band + FOLD * above, rel=0.01)
    as_white = np.trapezoid(density**2, FREQUENCY) * FOLD
    assert noise.folded(FREQUENCY, density**2) > 2 * as_white


def test_held_node_counts_only_from_sample_to_read(tmp_path):
    behind = flat(10e-6, 1e6)
    bench(tmp_path, ota=0.0, buffer=flat(0.0, 1e6), behind=behind)
    figure = noise.measure(tmp_path)["inoise_pa"]
    assert figure == pytest.approx(expected(ota=0.0, buffer=0.0, behind=10e-6), rel=0.01)
    bench(tmp_path, ota=0.0, buffer=flat(0.0, 1e6), behind=flat(0.0, 1e6))
    floor = noise.measure(tmp_path)["inoise_pa"]
    assert figure > floor


def test_cds_removes_low_frequency_noise(tmp_path):
    bench(tmp_path, ota=1e-6, ota_corner=1e3, buffer=flat(0.0, 1e6))
    low = noise.measure(tmp_path)["inoise_pa"]
    bench(tmp_path, ota=0.0, buffer=flat(0.0, 1e6))
    floor = noise.measure(tmp_path)["inoise_pa"]
    assert low < 1.05 * floor


def test_missing_record_fails(tmp_path, capsys):
    bench(tmp_path)
    (tmp_path / "noise_hold_c.raw").unlink()
    assert noise.main(["noise", str(tmp_path)]) == 1
    assert "noise_hold_c.raw" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path):
    bench(tmp_path)
    (tmp_path / "noise_integrate.raw").write_bytes(b"Title: nothing useful\nBinary:\n\x00\x01")
    assert noise.main(["noise", str(tmp_path)]) != 0


def test_resistive_probe_fails(tmp_path):
    bench(tmp_path)
    ac_point(tmp_path / "noise_clamp_c.raw", noise.PROBE_FREQ, **{"v(v3)": 26e3 + 0j})
    assert noise.main(["noise", str(tmp_path)]) == 1
