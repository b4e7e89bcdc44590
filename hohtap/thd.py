import sys
from pathlib import Path

import numpy as np

from .burst import section_fn
from .spice import MeasureError, deck_includes, environment, number, require, run_transient

AMPLITUDE = 0.03
RUN_CYCLES = 40
CYCLES = 10
HARMONICS = 9
GRID = 64
STEPS_PER_CYCLE = 128
MIN_SAMPLES_PER_CYCLE = 16


def thd(time, signal, f, cycles=CYCLES):
    """THD in percent of harmonics 2 to 9 over the last whole cycles of a record.

    The record is interpolated onto a uniform grid of GRID points a cycle so
    that the Fourier transform spans exactly the given number of cycles.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if isinstance(cycles, bool) or not float(cycles).is_integer() or cycles < 1:
        raise MeasureError(f"cycle count {cycles} is not a whole number of one or more")
    cycles = int(cycles)
    if len(time) != len(signal) or len(time) < 2:
        raise MeasureError("time and signal differ in length or are empty")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("the record is not finite")
    if not np.isfinite(f) or f <= 0:
        raise MeasureError(f"frequency {f} is not positive")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")

    period = 1 / f
    start = time[-1] - cycles * period
    if start < time[0] - 1e-6 * period:
        raise MeasureError(f"record of {(time[-1] - time[0]) * f:.4g} cycles is shorter than {cycles}")
    inside = np.count_nonzero(time >= start)
    if inside < MIN_SAMPLES_PER_CYCLE * cycles:
        raise MeasureError(f"{inside} samples in {cycles} cycles, at least {MIN_SAMPLES_PER_CYCLE} a cycle needed")

    grid = start + np.arange(cycles * GRID) * period / GRID
    uniform = np.interp(grid, time, signal)
    spectrum = np.abs(np.fft.rfft(uniform - uniform.mean()))
    fundamental = spectrum[cycles]
    harmonics = spectrum[2 * cycles:(HARMONICS + 1) * cycles:cycles]
    if fundamental ** 2 < 0.5 * np.sum(spectrum[1:] ** 2):
        raise MeasureError(f"most of the signal is not at {f:.6g} Hz")
    return float(100 * np.sqrt(np.sum(harmonics ** 2)) / fundamental)


def run_sine(folder, includes, f):
    time, vectors = run_transient(folder, "thd", f"hohtap tap 1 distortion at {number(f)} Hz",
                                  [*includes, f"vsig vsig 0 dc {{vcm}} sin({{vcm}} {AMPLITUDE} {number(f)})"],
                                  ["v(vtap1)"], 1 / (STEPS_PER_CYCLE * f), RUN_CYCLES / f)
    (tap,) = require(vectors, ["vtap1"], "thd.data")
    return time, tap


def main():
    try:
        header, netlist, folder = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        Path(folder).mkdir(parents=True, exist_ok=True)
        includes = deck_includes(header, netlist)
        f = section_fn(folder, includes, 1)
        time, tap = run_sine(folder, includes, f)
        distortion = thd(time, tap, f)
    except MeasureError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1

    print(f"fn_hz = {number(f)}")
    print(f"thd_pct = {number(distortion)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
