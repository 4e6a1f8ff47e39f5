# ------------------------------------------------------------------------------
# cosim.py    d_cosim files, load failures and phase edges
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from raktia import raw

# Lines that vvp, the Icarus shim or d_cosim print when the co-simulation does
# not start. ngspice then goes on without it, or hangs.
LOAD_FAILURES = re.compile(r"unable to open input file|^\S+:\d+: syntax error|"
                           r"d_cosim failed to load|cannot open shared library|"
                           r"icarus shim failed|mismatched xspice/co-simulator",
                           re.IGNORECASE | re.MULTILINE)

SIM_ARGS  = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")', re.IGNORECASE)
TOLERANCE = 50e-9


class CosimError(raw.MeasureError):
    pass


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def localise(line, folder):
    """The line with each sim_args file copied into folder and named from there.

    ngspice lowercases the whole netlist, paths in a .model line included, so a
    path through a folder with capitals never opens. The copy's own name is
    lowercase and relative to the run folder, which is ngspice's working
    directory.
    """
    def copy(match):
        source = Path(match[2])
        if not source.is_file():
            raise CosimError(f"{source}: no such file, run make setup")
        target = Path(folder) / source.name.lower()
        shutil.copyfile(source, target)
        return f"{match[1]}./{target.name}{match[3]}"

    return SIM_ARGS.sub(copy, line)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Run:
    returncode: int
    log: str
    failure: str = ""
    timed_out: bool = False


def run_ngspice(argv, folder, log_path, timeout=None):
    """Run ngspice in folder with its output into log_path.

    ngspice can hang for good once vvp has failed to open its file, so the run
    is killed at the first load failure line instead of being left to a
    time-out.
    """
    lines, failure, expired = [], "", threading.Event()
    with open(log_path, "w") as log, subprocess.Popen(
            argv, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, errors="replace") as process:

        def expire():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout, expire) if timeout else None
        if timer:
            timer.start()
        try:
            for line in process.stdout:
                log.write(line)
                lines.append(line)
                if not failure and LOAD_FAILURES.search(line):
                    failure = line.strip()
                    process.kill()
        finally:
            if timer:
                timer.cancel()
        returncode = process.wait()
    return Run(returncode, "".join(lines), failure, expired.is_set())


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise CosimError(f"{path}: no such file")
    for line in path.read_text(errors="replace").splitlines():
        if LOAD_FAILURES.search(line):
            raise CosimError(f"{path}: the co-simulation did not load ({line.strip()})")


def crossings(time, wave, level):
    above = wave > level
    index = np.flatnonzero(above[1:] != above[:-1])
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def check_edges(path, name, time, wave, level, expected):
    """Every expected edge of a phase, each within TOLERANCE, and no other.

    Edges in the last quarter cycle of the record are left out on both sides.
    """
    stop = time[-1] - 0.25e-6
    found = [t for t in crossings(time, wave, level) if t < stop]
    wanted = [t for t in expected if t < stop]
    if not found:
        raise CosimError(f"{path}: {name} never crosses {level:.2f} V, so the sequencer did not run")
    if len(found) != len(wanted):
        raise CosimError(f"{path}: {name} crosses {level:.2f} V {len(found)} times, "
                         f"{len(wanted)} expected")
    for got, want in zip(found, wanted):
        if abs(got - want) > TOLERANCE:
            raise CosimError(f"{path}: {name} crosses {level:.2f} V at {got * 1e6:.3f} us, "
                             f"expected at {want * 1e6:.3f} us")
