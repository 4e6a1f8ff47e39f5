# ------------------------------------------------------------------------------
# noise.py    input noise estimate from .noise and sampled kT/C
# ------------------------------------------------------------------------------

import os

import numpy as np

from raktia import raw

BOLTZMANN  = 1.380649e-23
WINDOW     = 8e-6
HOLD_READ  = 6.5e-6
FRAME_RATE = 62.5e3
BAND       = (1.0, 1e3)
GAIN_FREQ  = 10e3
PROBE_FREQ = 100e3
GAIN_READS = (21.5e-6, 37.5e-6)
GAIN_INPUT = 6e-9
HOLD_PIECES = ("noise_hold_low.raw", "noise_hold_mid.raw", "noise_hold_high.raw")
INTEGRATE_PIECES = ("noise_integrate_low.raw", "noise_integrate_mid.raw", "noise_integrate_high.raw")


def spectrum(folder, name):
    record = raw.Record(folder / name)
    frequency = record.real("frequency")
    density = record.real("onoise_spectrum")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise raw.MeasureError(f"{record.path}: frequency vector is not increasing")
    return frequency, density


def integrate(frequency, power, low, high):
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        return 0.0
    return float(np.trapezoid(power[inside], frequency[inside]))


def folded(frequency, power):
    # The ADC takes one sample a frame. Power inside the band counts in full,
    # power above half the frame rate folds into the band by its share of the
    # first Nyquist zone, and what lies between stays out of band.
    in_band = integrate(frequency, power, *BAND)
    above = integrate(frequency, power, FRAME_RATE / 2, frequency[-1])
    return in_band + above * 2 * BAND[1] / FRAME_RATE


def sampled(variance):
    # A variance drawn afresh every sample is white across the first zone
    return variance * 2 * BAND[1] / FRAME_RATE


def single_point(folder, name, *vectors):
    record = raw.Record(folder / name)
    values = [complex(record.vector(vector)[0]) for vector in vectors]
    if any(value == 0 for value in values):
        raise raw.MeasureError(f"{record.path}: a transfer of zero")
    return values


def capacitance(folder, name):
    # 1 A of AC current at PROBE_FREQ into v3. The buffer's feedback gives the
    # node a real part too, so only the reactance counts.
    (impedance,) = single_point(folder, name, "v(v3)")
    if impedance.imag >= 0:
        raise raw.MeasureError(f"{folder / name}: v3 does not look capacitive")
    return -1.0 / (2 * np.pi * PROBE_FREQ * impedance.imag)


def swept(folder, names, *vectors):
    """One sweep from its pieces, each starting where the last ended: the
    frequency and each vector given, concatenated."""
    frequency, waves = None, None
    for name in names:
        record = raw.Record(folder / name)
        more = record.real("frequency")
        more_waves = [record.vector(vector) for vector in vectors]
        if frequency is None:
            frequency, waves = more, more_waves
            continue
        keep = more > frequency[-1] * (1 + 1e-9)
        if more[0] > frequency[-1] * (1 + 1e-9) or not np.any(keep):
            raise raw.MeasureError(f"{folder / name}: does not continue the sweep at {frequency[-1]:.4g} Hz")
        frequency = np.concatenate([frequency, more[keep]])
        waves = [np.concatenate([wave, add[keep]]) for wave, add in zip(waves, more_waves)]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise raw.MeasureError(f"{folder}: frequency vector is not increasing")
    return frequency, waves


def joined(folder, names):
    # One noise spectrum from the pieces of a sweep
    frequency, (density,) = swept(folder, names, "onoise_spectrum")
    return frequency, np.real(density)


def spectra(folder):
    """Noise power densities at out of the two continuous terms.

    The CDS read is (1 + g) a_b v3 - g out at the second sample edge against
    v1 WINDOW before through the sampler and buffer, in the integration state;
    g carries the follower's lag at the edge, which settles onto C_H, and the
    sample switch's noise on v3 stands for its sampled kT/C. The hold term is
    the read error out(t) - a_b v3(t - HOLD_READ) in the hold state. Each comes
    from one .noise run, so that every source reaches it once with its own
    phase at both nodes.
    """
    return {"cds": power_spectrum(folder, INTEGRATE_PIECES), "hold": power_spectrum(folder, HOLD_PIECES)}


def power_spectrum(folder, names):
    frequency, density = joined(folder, names)
    return frequency, density**2


def transient_gain(folder):
    # Frames 0 and 1 at +6 and -6 nA, read in cycle 5 of frames 1 and 2
    record = raw.Record(folder / "noise_gain.raw")
    time = record.time(GAIN_READS[-1], "the last read")
    first, second = raw.sample(time, record.real("v(out)"), list(GAIN_READS))
    gain = (second - first) / (2 * GAIN_INPUT)
    if not gain > 0:
        raise raw.MeasureError(f"{record.path}: out does not fall with the input current")
    return gain


def terms(folder, temp):
    kt = BOLTZMANN * (temp + 273.15)

    # Conversion gain from the bench's own transient. The AC gain at 10 kHz
    # reads 5 to 6% lower, because the second sample lands late on C_H.
    gain = transient_gain(folder)
    (v_out,) = single_point(folder, "noise_gain_ac.raw", "v(out)")
    ac_gain = WINDOW * 2 * np.pi * GAIN_FREQ * abs(v_out)

    # Sources of the integration state through CDS to the held value
    densities = spectra(folder)
    cds = folded(*densities["cds"])

    # Sampled kT/C at the clamp edge, through the buffer. The sample switch's
    # is part of the CDS read.
    held, buffered = single_point(folder, "noise_hold_c.raw", "v(v3)", "v(out)")
    buffer_gain = abs(buffered / held)
    clamp_c = capacitance(folder, "noise_clamp_c.raw")
    hold_c = capacitance(folder, "noise_hold_c.raw")
    clamp = sampled(kt / clamp_c * buffer_gain**2)

    # Read error in hold
    hold = folded(*densities["hold"])

    variances = {"CDS read": cds, "kT/C clamp": clamp, "hold read error": hold}
    total = np.sqrt(sum(variances.values()))
    return {"terms": variances, "total": total, "gain": gain, "ac_gain": ac_gain,
            "inoise_pa": total / gain * 1e12, "clamp_c": clamp_c, "hold_c": hold_c,
            "buffer_gain": buffer_gain}


def measure(folder):
    estimate = terms(folder, float(os.environ.get("SIGNOFF_TEMP", "27")))
    print(f"C2 + C_H + C_p {estimate['clamp_c'] * 1e15:8.1f} fF, C_H + C_p {estimate['hold_c'] * 1e15:.1f} fF, "
          f"buffer gain {estimate['buffer_gain']:.4f}")
    for name, variance in estimate["terms"].items():
        print(f"{name:16s} {np.sqrt(variance) * 1e6:8.2f} uV rms in band at out")
    print(f"total            {estimate['total'] * 1e6:8.2f} uV rms in band at out, "
          f"gain {estimate['gain'] * 1e-6:.2f} MOhm (transient; AC at 10 kHz {estimate['ac_gain'] * 1e-6:.2f} MOhm)")
    print("estimate from .noise and sampled kT/C, folded at the frame rate; "
          "not a periodic noise analysis")
    return {"inoise_pa": estimate["inoise_pa"]}


def main(argv=None):
    return raw.main("noise", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
