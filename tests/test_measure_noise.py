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


def bench(folder, gain=48e6, c1=160e-15, transfer=0.95, ota=100e-9, ota_corner=1e6, hold=None,
          clamp_c=2.1e-12, hold_c=80e-15, buffer_gain=0.99):
    hold = flat(20e-9, 1e6) if hold is None else hold
    time = np.linspace(0.0, 38e-6, 3801)
    out = np.where(time < 30e-6, 0.9 - 6e-9 * gain, 0.9 + 6e-9 * gain)
    write_raw(folder / "noise_gain.raw", {"time": time, "v(out)": out})
    omega = 2 * np.pi * noise.GAIN_FREQ
    v1 = 1 / (1j * omega * c1)
    ac_point(folder / "noise_gain_ac.raw", noise.GAIN_FREQ, **{"v(out)": v1 * transfer, "v(v1)": v1})
    omega = 2 * np.pi * noise.PROBE_FREQ
    ac_point(folder / "noise_clamp_c.raw", noise.PROBE_FREQ, **{"v(v3)": 1 / (1j * omega * clamp_c)})
    held = 1 / (1j * omega * hold_c)
    ac_point(folder / "noise_hold_c.raw", noise.PROBE_FREQ, **{"v(v3)": held, "v(out)": held * buffer_gain})

    # Both spectra in three sweeps, as the bench runs them
    edges = [0, np.searchsorted(FREQUENCY, 1e5), np.searchsorted(FREQUENCY, 2e7), FREQUENCY.size]
    for names, density in ((noise.INTEGRATE_PIECES, flat(ota, ota_corner)), (noise.HOLD_PIECES, hold)):
        for name, low, high in zip(names, edges[:-1], edges[1:]):
            piece = slice(max(low - 1, 0), high)
            write_raw(folder / name, {"frequency": FREQUENCY[piece], "onoise_spectrum": density[piece]},
                      plot="Noise Spectral Density Curves")


def white_folded(density, corner):
    low, high = noise.BAND
    return density**2 * ((high - low) + FOLD * (corner - noise.FRAME_RATE / 2))


def expected(gain=48e6, ota=100e-9, ota_corner=1e6, hold=20e-9, hold_corner=1e6, clamp_c=2.1e-12,
             buffer_gain=0.99):
    sampled = KT / clamp_c * buffer_gain**2 * FOLD
    total = white_folded(ota, ota_corner) + sampled + white_folded(hold, hold_corner)
    return np.sqrt(total) / gain * 1e12


@pytest.fixture(autouse=True)
def temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def test_known_answer(tmp_path):
    bench(tmp_path)
    figure = noise.measure(tmp_path)["inoise_pa"]
    assert figure == pytest.approx(expected(), rel=0.01)


def test_gain_enters_once(tmp_path):
    bench(tmp_path, gain=24e6)
    figure = noise.measure(tmp_path)["inoise_pa"]
    assert figure == pytest.approx(expected(gain=24e6), rel=0.01)
    assert figure == pytest.approx(2 * expected(), rel=0.01)


def test_gain_is_the_transient_one(tmp_path):
    # The AC point says 50 MOhm with C1 at 152 fF, the transient 40 MOhm
    bench(tmp_path, gain=40e6, c1=152e-15, transfer=1.0)
    figure = noise.measure(tmp_path)["inoise_pa"]
    assert figure == pytest.approx(expected(gain=40e6), rel=0.01)


def test_rising_output_fails(tmp_path):
    bench(tmp_path, gain=-48e6)
    assert noise.main(["noise", str(tmp_path)]) == 1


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


def test_hold_error_counts_once(tmp_path):
    bench(tmp_path, ota=0.0, hold=flat(400e-9, 1e6))
    figure = noise.measure(tmp_path)["inoise_pa"]
    assert figure == pytest.approx(expected(ota=0.0, hold=400e-9), rel=0.01)
    bench(tmp_path, ota=0.0, hold=flat(0.0, 1e6))
    floor = noise.measure(tmp_path)["inoise_pa"]
    assert figure > 1.5 * floor


def test_hold_sweeps_must_continue(tmp_path, capsys):
    bench(tmp_path)
    name = noise.HOLD_PIECES[1]
    write_raw(tmp_path / name, {"frequency": np.logspace(6, 7, 11), "onoise_spectrum": np.full(11, 1e-9)},
              plot="Noise Spectral Density Curves")
    assert noise.main(["noise", str(tmp_path)]) == 1
    assert name in capsys.readouterr().err


def test_integration_read_counts_once(tmp_path):
    bench(tmp_path, ota=400e-9, hold=flat(0.0, 1e6))
    figure = noise.measure(tmp_path)["inoise_pa"]
    assert figure == pytest.approx(expected(ota=400e-9, hold=0.0), rel=0.01)
    bench(tmp_path, ota=0.0, hold=flat(0.0, 1e6))
    floor = noise.measure(tmp_path)["inoise_pa"]
    assert figure > 1.5 * floor


def test_missing_record_fails(tmp_path, capsys):
    bench(tmp_path)
    (tmp_path / "noise_hold_c.raw").unlink()
    assert noise.main(["noise", str(tmp_path)]) == 1
    assert "noise_hold_c.raw" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path):
    bench(tmp_path)
    (tmp_path / noise.INTEGRATE_PIECES[0]).write_bytes(b"Title: nothing useful\nBinary:\n\x00\x01")
    assert noise.main(["noise", str(tmp_path)]) != 0


def test_resistive_probe_fails(tmp_path):
    bench(tmp_path)
    ac_point(tmp_path / "noise_clamp_c.raw", noise.PROBE_FREQ, **{"v(v3)": 26e3 + 0j})
    assert noise.main(["noise", str(tmp_path)]) == 1
