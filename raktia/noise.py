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


def spectra(folder):
    """Noise power densities of the continuous terms, each at its own node.

    The OTA's at v1 is weighted by the CDS difference of two samples WINDOW
    apart. In the hold state the buffer's own error (out - v3) reaches every
    read as it is, and the held node moves only through capacitance (the
    bootstrapped pair, the open TG), so a read differs from its sample by what
    v3 gathers from the sample edge to the read.
    """
    frequency, density = spectrum(folder, "noise_integrate.raw")
    ota = (frequency, density**2 * 4 * np.sin(np.pi * frequency * WINDOW) ** 2)
    buffer = spectrum(folder, "noise_buffer.raw")
    buffer = (buffer[0], buffer[1] ** 2)
    frequency, density = spectrum(folder, "noise_held.raw")
    held = (frequency, density**2 * 4 * np.sin(np.pi * frequency * HOLD_READ) ** 2)
    return {"ota": ota, "buffer": buffer, "held": held}


def terms(folder, temp):
    kt = BOLTZMANN * (temp + 273.15)

    # Conversion gain and the sampler and buffer transfer
    v_out, v_one = single_point(folder, "noise_gain.raw", "v(out)", "v(v1)")
    gain = WINDOW * 2 * np.pi * GAIN_FREQ * abs(v_out)
    transfer = abs(v_out / v_one)

    # OTA noise at v1 through CDS, then the sampler and buffer
    densities = spectra(folder)
    frequency, power = densities["ota"]
    ota = folded(frequency, transfer**2 * power)

    # Sampled kT/C at the clamp and sample edges, through the buffer
    held, buffered = single_point(folder, "noise_hold_c.raw", "v(v3)", "v(out)")
    buffer_gain = abs(buffered / held)
    clamp_c = capacitance(folder, "noise_clamp_c.raw")
    hold_c = capacitance(folder, "noise_hold_c.raw")
    clamp = sampled(kt / clamp_c * buffer_gain**2)
    sample = sampled(kt / hold_c * buffer_gain**2)

    # Hold state
    buffer = folded(*densities["buffer"])
    frequency, power = densities["held"]
    drift = sampled(float(np.trapezoid(buffer_gain**2 * power, frequency)))

    variances = {"OTA after CDS": ota, "kT/C clamp": clamp, "kT/C sample": sample,
                 "buffer": buffer, "held node drift": drift}
    total = np.sqrt(sum(variances.values()))
    return {"terms": variances, "total": total, "gain": gain, "inoise_pa": total / gain * 1e12,
            "clamp_c": clamp_c, "hold_c": hold_c, "buffer_gain": buffer_gain}


def measure(folder):
    estimate = terms(folder, float(os.environ.get("SIGNOFF_TEMP", "27")))
    print(f"C2 + C_H + C_p {estimate['clamp_c'] * 1e15:8.1f} fF, C_H + C_p {estimate['hold_c'] * 1e15:.1f} fF, "
          f"buffer gain {estimate['buffer_gain']:.4f}")
    for name, variance in estimate["terms"].items():
        print(f"{name:16s} {np.sqrt(variance) * 1e6:8.2f} uV rms in band at out")
    print(f"total            {estimate['total'] * 1e6:8.2f} uV rms in band at out, "
          f"gain {estimate['gain'] * 1e-6:.2f} MOhm")
    print("estimate from .noise and sampled kT/C, folded at the frame rate; "
          "not a periodic noise analysis")
    return {"inoise_pa": estimate["inoise_pa"]}


def main(argv=None):
    return raw.main("noise", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
