# ------------------------------------------------------------------------------
# raw.py    raw file access and figure output
# ------------------------------------------------------------------------------

import logging
import os
import sys
import warnings
from pathlib import Path

import numpy as np
from spicelib import RawRead

# spicelib logs through its own logger. Give it a handler of its own so that
# nothing reaches stderr, where the sign-off tool would parse it.
_spicelib_log = logging.getLogger("spicelib")
_spicelib_log.addHandler(logging.NullHandler())
_spicelib_log.propagate = False


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

class Record:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise MeasureError(f"{self.path}: no such file")

        try:
            raw = RawRead(str(self.path), dialect="ngspice", verbose=False)
            names = list(raw.get_trace_names())
            self._waves = {name.lower(): np.asarray(raw.get_wave(name)) for name in names}
        except Exception as error:
            raise MeasureError(f"{self.path}: not a readable raw file ({error})") from None

        if not names:
            raise MeasureError(f"{self.path}: holds no vectors")

    def names(self):
        return list(self._waves)

    def vector(self, *aliases):
        for alias in aliases:
            for key in (_key(alias), _node(alias)):
                if key in self._waves:
                    wave = self._waves[key]
                    if wave.size == 0:
                        raise MeasureError(f"{self.path}: vector {alias} is empty")
                    if not np.all(np.isfinite(wave)):
                        raise MeasureError(f"{self.path}: vector {alias} holds values that are not finite")
                    return wave
        wanted = " or ".join(aliases)
        raise MeasureError(f"{self.path}: no vector {wanted}")

    def real(self, *aliases):
        return np.real(self.vector(*aliases)).astype(float)

    def time(self, until, what):
        time = self.real("time")
        if time.size < 2 or np.any(np.diff(time) < 0):
            raise MeasureError(f"{self.path}: time vector is not increasing")
        if time[-1] < until - 1e-12:
            raise MeasureError(f"{self.path}: ends at {time[-1] * 1e6:.3f} us, "
                               f"before {what} at {until * 1e6:.3f} us")
        return time


def _key(name):
    return name.strip().lower()


def _node(name):
    # A node voltage can be written as v(node) or as the bare node name, and a
    # source current as i(src) or src#branch, depending on the ngspice version.
    key = _key(name)
    if key.startswith("v(") and key.endswith(")"):
        return key[2:-1]
    if key.startswith("i(") and key.endswith(")"):
        return key[2:-1] + "#branch"
    if key.endswith("#branch"):
        return "i(" + key[:-len("#branch")] + ")"
    return key


def supply_current(record, source="vdd"):
    return record.real(f"i({source})", f"{source}#branch")


# ------------------------------------------------------------------------------
# Waveform arithmetic
# ------------------------------------------------------------------------------

def sample(time, wave, when):
    return np.interp(when, time, wave)


def mean(time, wave, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([sample(time, wave, start)], wave[inside], [sample(time, wave, stop)]))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t))) / (stop - start)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_folder(argv):
    if len(argv) > 1:
        return Path(argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    return Path(folder)


def clean(text):
    # The sign-off tool reads every line with an equals sign as a figure, so
    # messages are kept to one line and their equals signs are escaped.
    return " ".join(str(text).split()).replace("=", "%3D")


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(bench, measure, argv=None):
    argv = sys.argv if argv is None else argv
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always")
        try:
            figures = measure(run_folder(argv))
            for name, value in figures.items():
                if not np.isfinite(value):
                    raise MeasureError(f"{name} is not a finite number")
            status = 0
        except MeasureError as error:
            print(f"{bench}: {clean(error)}", file=sys.stderr)
            status = 1
        except Exception as error:
            print(f"{bench}: failed ({type(error).__name__}: {clean(error)})", file=sys.stderr)
            status = 2

    for warning in caught:
        print(f"{bench}: warning: {clean(warning.message)}", file=sys.stderr)
    if status == 0:
        report(figures)
    sys.stdout.flush()
    return status
