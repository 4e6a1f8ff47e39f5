# ------------------------------------------------------------------------------
# test_measure_stability.py    Tian loop gain against known loops
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from raktia import stability


def parallel(first, second):
    return first * second / (first + second)


def one_pole_loop(frequency):
    s = 2j * np.pi * frequency
    gate = parallel(50e3, 1 / (s * 2e-12))
    lower = parallel(100e3, gate)
    output = parallel(parallel(1e6, 1 / (s * 10e-12)), 100e3 + lower)
    return 1e-3 * output * lower / (100e3 + lower)


def two_pole_loop(frequency):
    s = 2j * np.pi * frequency
    first = parallel(1e6, 1 / (s * 200e-12))
    gate = parallel(50e3, 1 / (s * 1e-12))
    lower = parallel(100e3, gate)
    output = parallel(parallel(100e3, 1 / (s * 1e-12)), 100e3 + lower)
    return 1e-3 * first * 1e-4 * output * lower / (100e3 + lower)


def analytic_margin(loop):
    frequency = np.logspace(3, 9, 600001)
    gain = loop(frequency)
    index = np.nonzero(np.abs(gain) < 1)[0][0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return frequency[index], 180 + phase[index]


def probe_gain(folder, loop):
    frequency, v_node, v_current = stability.probe_run(folder, f"stability_{loop}_v.raw")
    _, i_node, i_current = stability.probe_run(folder, f"stability_{loop}_i.raw")
    return frequency, v_node, stability.loop_gain(v_node, v_current, i_node, i_current)


# ------------------------------------------------------------------------------
# Probe formula on ngspice runs
# ------------------------------------------------------------------------------

def test_tian_formula_matches_analytic_loop(records, tmp_path):
    records.run_ngspice("tian_one_pole.cir", tmp_path)
    frequency, v_node, gain = probe_gain(tmp_path, "reset")
    expected = one_pole_loop(frequency)
    ratio = gain / expected
    assert np.max(np.abs(np.abs(ratio) - 1)) < 0.01
    assert np.max(np.abs(np.degrees(np.angle(ratio)))) < 1

    # Voltage injection alone misses the gate load by far.
    voltage_only = v_node / (1 - v_node)
    assert np.max(np.abs(voltage_only / expected - 1)) > 0.5


def test_margin_of_two_pole_loop(records, tmp_path):
    records.run_ngspice("tian_two_pole.cir", tmp_path)
    frequency, _, gain = probe_gain(tmp_path, "integrate")
    fc, margin = stability.crossover(frequency, gain, "two-pole loop")
    expected_fc, expected_margin = analytic_margin(two_pole_loop)
    assert expected_margin == pytest.approx(59.2, abs=0.5)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert fc == pytest.approx(expected_fc, rel=0.01)


def test_module_on_ngspice_runs(records, tmp_path):
    records.run_ngspice("tian_one_pole.cir", tmp_path)
    records.run_ngspice("tian_two_pole.cir", tmp_path)
    frequency = np.logspace(1, 9, 161)
    records.probe_records(tmp_path, "servo", frequency, 1e3 / (1 + 1j * frequency / 1e3),
                          probe="vtians", node="v(sx)")
    records.probe_records(tmp_path, "settle", frequency, 1e3 / (1 + 1j * frequency / 1e3))
    result = records.run_module("stability", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = records.figures_of(result.stdout)
    assert set(figures) == {"pm_reset_deg", "pm_integrate_deg", "pm_servo_deg", "pm_settle_deg",
                            "pm_ramp_deg", "fc_reset_mhz", "fc_integrate_mhz", "fc_servo_mhz",
                            "fc_settle_mhz", "fc_ramp_mhz"}
    assert figures["pm_settle_deg"] == pytest.approx(90, abs=1)
    assert figures["pm_servo_deg"] == pytest.approx(90, abs=1)
    assert figures["pm_integrate_deg"] == pytest.approx(analytic_margin(two_pole_loop)[1], abs=0.5)
    assert figures["fc_reset_mhz"] == pytest.approx(analytic_margin(one_pole_loop)[0] / 1e6, rel=0.01)


# ------------------------------------------------------------------------------
# Written probe records
# ------------------------------------------------------------------------------

FREQUENCY = np.logspace(2, 9, 701)


def poles(gain, *corners):
    s = 2j * np.pi * FREQUENCY
    result = np.full(FREQUENCY.size, gain, dtype=complex)
    for corner in corners:
        result /= 1 + s / (2 * np.pi * corner)
    return result


def run(records, folder, capsys, reset, integrate, servo=None, settle=None):
    records.probe_records(folder, "reset", FREQUENCY, reset)
    records.probe_records(folder, "integrate", FREQUENCY, integrate)
    records.probe_records(folder, "settle", FREQUENCY, poles(100, 1e3) if settle is None else settle)
    records.probe_records(folder, "servo", FREQUENCY, poles(100, 1e3) if servo is None else servo,
                          probe="vtians", node="v(sx)")
    status = stability.main(["stability", str(folder)])
    captured = capsys.readouterr()
    return status, records.figures_of(captured.out), captured.err


def test_written_records_give_known_margins(records, tmp_path, capsys):
    # 1000 with poles at 1 kHz and 1 MHz, and 100 with a triple pole at 10 kHz
    reset = poles(1000, 1e3, 1e6)
    unstable = poles(100, 1e4, 1e4, 1e4)
    status, result, _ = run(records, tmp_path, capsys, reset, unstable)
    assert status == 0

    corner = np.sqrt(100 ** (2 / 3) - 1)
    assert result["pm_integrate_deg"] == pytest.approx(180 - 3 * np.degrees(np.arctan(corner)), abs=0.1)
    assert result["pm_integrate_deg"] < 0
    assert result["fc_integrate_mhz"] == pytest.approx(0.01 * corner, rel=0.005)

    fc = _two_pole_crossing(1000, 1e3, 1e6)
    assert result["fc_reset_mhz"] == pytest.approx(fc / 1e6, rel=0.005)
    margin = 180 - np.degrees(np.arctan(fc / 1e3) + np.arctan(fc / 1e6))
    assert result["pm_reset_deg"] == pytest.approx(margin, abs=0.1)
    assert result["pm_servo_deg"] == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(100 ** 2 - 1))), abs=0.1)


def test_servo_loop_read_through_its_own_probe(records, tmp_path, capsys):
    healthy = poles(1000, 1e3, 1e6)
    status, result, _ = run(records, tmp_path, capsys, healthy, healthy, poles(1000, 1e3, 1e5))
    assert status == 0
    fc = _two_pole_crossing(1000, 1e3, 1e5)
    assert result["fc_servo_mhz"] == pytest.approx(fc / 1e6, rel=0.005)
    assert result["pm_servo_deg"] < result["pm_reset_deg"]


def _two_pole_crossing(gain, first, second):
    # |T| = 1 solved as a quadratic in f squared
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    return np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))


@pytest.mark.parametrize("case", ["no_crossing", "below_one", "positive_feedback"])
def test_failed_loops(records, tmp_path, capsys, case):
    healthy = poles(1000, 1e3, 1e6)
    broken = {
        "no_crossing":       poles(10),
        "below_one":         poles(0.5, 1e3),
        "positive_feedback": -healthy,
    }[case]
    status, result, error = run(records, tmp_path, capsys, healthy, broken)
    assert status != 0
    assert not result
    assert "stability_integrate" in error
    assert "=" not in error


def test_mismatched_frequencies_fail(records, tmp_path, capsys):
    records.probe_records(tmp_path, "reset", FREQUENCY, poles(1000, 1e3, 1e6))
    records.probe_records(tmp_path, "integrate", FREQUENCY, poles(1000, 1e3, 1e6))
    other = tmp_path / "other"
    other.mkdir()
    records.probe_records(other, "reset", FREQUENCY * 1.1, poles(1000, 1e3, 1e6))
    (other / "stability_reset_i.raw").replace(tmp_path / "stability_reset_i.raw")
    assert stability.main(["stability", str(tmp_path)]) != 0
    assert "frequency points differ" in capsys.readouterr().err


@pytest.mark.parametrize("settle_worse", [True, False])
def test_integration_margin_is_the_worse_state(records, tmp_path, capsys, settle_worse):
    # 100 with poles at 1 kHz and 1 MHz against 1000 with the same poles
    narrow = poles(1000, 1e3, 1e6)
    wide = poles(100, 1e3, 1e6)
    settle, ramp = (narrow, wide) if settle_worse else (wide, narrow)
    status, result, _ = run(records, tmp_path, capsys, wide, ramp, settle=settle)
    assert status == 0
    fc = _two_pole_crossing(1000, 1e3, 1e6)
    margin = 180 - np.degrees(np.arctan(fc / 1e3) + np.arctan(fc / 1e6))
    assert result["pm_integrate_deg"] == pytest.approx(margin, abs=0.1)
    assert result["fc_integrate_mhz"] == pytest.approx(fc / 1e6, rel=0.005)
    worse, better = ("pm_settle_deg", "pm_ramp_deg") if settle_worse else ("pm_ramp_deg", "pm_settle_deg")
    assert result[worse] == pytest.approx(margin, abs=0.1)
    assert result[better] > margin + 10
