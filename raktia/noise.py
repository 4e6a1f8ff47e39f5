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
SPOT_FREQ  = 10.0
OWN_BLOCKS = ("xbuf.", "xbias.")
TOTAL      = "onoise_spectrum"


def spectrum(folder, name, vector=TOTAL):
    record = raw.Record(folder / name)
    frequency = record.real("frequency")
    density = record.real(vector)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise raw.MeasureError(f"{record.path}: frequency vector is not increasing")
    return frequency, density


def device_spectra(folder, name):
    # Totals of each device, onoise.<device>, without their parts (.id, .1overf)
    record = raw.Record(folder / name)
    frequency = record.real("frequency")
    devices = {}
    for vector in record.names():
        if not vector.startswith("onoise.m."):
            continue
        device = vector[len("onoise.m."):]
        if any(device.endswith(part) for part in PARTS):
            continue
        devices[device] = record.real(vector)
    if not devices:
        raise raw.MeasureError(f"{record.path}: no device split (onoise.m.*) in the hold run")
    return frequency, devices


PARTS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps",
         ".rbsb", ".rd", ".rg", ".rs")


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


def measure(folder):
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    kt = BOLTZMANN * kelvin

    # Conversion gain and the sampler and buffer transfer
    v_out, v_one = single_point(folder, "noise_gain.raw", "v(out)", "v(v1)")
    gain = WINDOW * 2 * np.pi * GAIN_FREQ * abs(v_out)
    transfer = abs(v_out / v_one)

    # OTA noise at v1 through the CDS difference of two samples WINDOW apart
    frequency, density = spectrum(folder, "noise_integrate.raw")
    cds = 4 * np.sin(np.pi * frequency * WINDOW) ** 2
    ota = folded(frequency, transfer**2 * density**2 * cds)

    # Sampled kT/C at the clamp and sample edges, through the buffer
    held, buffered = single_point(folder, "noise_hold_c.raw", "v(v3)", "v(out)")
    buffer_gain = abs(buffered / held)
    clamp_c = capacitance(folder, "noise_clamp_c.raw")
    hold_c = capacitance(folder, "noise_hold_c.raw")
    clamp = sampled(kt / clamp_c * buffer_gain**2)
    sample = sampled(kt / hold_c * buffer_gain**2)
    print(f"C2 + C_H + C_p {clamp_c * 1e15:8.1f} fF, C_H + C_p {hold_c * 1e15:.1f} fF, "
          f"buffer gain {buffer_gain:.4f}")

    # Hold state, split by device. The buffer and its bias act on the output
    # all the time. Noise behind the open sample TG reaches out only through
    # the held node, and a sample sees just what it gathers from its own
    # sample edge to the read.
    frequency, devices = device_spectra(folder, "noise_hold.raw")
    own = sum(density**2 for name, density in devices.items() if name.startswith(OWN_BLOCKS))
    behind = sum(density**2 for name, density in devices.items() if not name.startswith(OWN_BLOCKS))
    if np.isscalar(own):
        raise raw.MeasureError(f"{folder / 'noise_hold.raw'}: no buffer or bias device in the split")
    buffer = folded(frequency, own)
    drift = 0.0 if np.isscalar(behind) else sampled(
        float(np.trapezoid(behind * 4 * np.sin(np.pi * frequency * HOLD_READ) ** 2, frequency)))

    spot = int(np.argmin(np.abs(frequency - SPOT_FREQ)))
    loudest = sorted(devices, key=lambda name: devices[name][spot], reverse=True)[:3]
    print(f"hold state at {frequency[spot]:.3g} Hz: "
          f"{np.sqrt(own[spot] + (0 if np.isscalar(behind) else behind[spot])) * 1e6:.2f} uV/rtHz in all, "
          f"{np.sqrt(own[spot]) * 1e6:.2f} uV/rtHz from the buffer and bias")
    for name in loudest:
        print(f"  {devices[name][spot] * 1e6:8.3f} uV/rtHz  {name}")

    terms = {"OTA after CDS": ota, "kT/C clamp": clamp, "kT/C sample": sample,
             "buffer and bias": buffer, "held node drift": drift}
    for name, variance in terms.items():
        print(f"{name:16s} {np.sqrt(variance) * 1e6:8.2f} uV rms in band at out")
    total = np.sqrt(sum(terms.values()))
    print(f"total            {total * 1e6:8.2f} uV rms in band at out, gain {gain * 1e-6:.2f} MOhm")
    print("estimate from .noise and sampled kT/C, folded at the frame rate; "
          "not a periodic noise analysis")

    return {"inoise_pa": total / gain * 1e12}


def main(argv=None):
    return raw.main("noise", measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
