import math
import sys
from pathlib import Path

import numpy as np

from .fit import SEARCH_SPAN, find_fn
from .linear import SECTIONS, nominal_fn
from .spice import MeasureError, deck_includes, environment, number, require, run_analysis, run_transient

AMPLITUDE = 0.15
RAMP_CYCLES = 3
FULL_CYCLES = 20
WINDOW_CYCLES = (20, 25)
# against a step of a 256th of a cycle, section 1's ripple came out 1.5% high at 64 points a cycle and
# within 1.1% at 32, at tt and at ff_hot
SAMPLES_PER_CYCLE = 32
POINTS_PER_DECADE = 100
MIN_WINDOW_SAMPLES = 32
HEADROOM_SECTIONS = (1, 2, 3)
BOLTZMANN_OVER_CHARGE = 8.617333e-5


def envelope(time, f):
    """Raised-cosine ramps of RAMP_CYCLES around FULL_CYCLES at full amplitude."""
    cycles = np.asarray(time, dtype=float) * f
    rise = np.clip(cycles / RAMP_CYCLES, 0.0, 1.0)
    fall = np.clip((cycles - RAMP_CYCLES - FULL_CYCLES) / RAMP_CYCLES, 0.0, 1.0)
    return 0.5 * (1 - np.cos(np.pi * rise)) * 0.5 * (1 + np.cos(np.pi * fall))


def burst(time, f, amplitude=AMPLITUDE):
    time = np.asarray(time, dtype=float)
    return amplitude * envelope(time, f) * np.sin(2 * np.pi * f * time)


def burst_end(f):
    """End of the last full cycle, from which the ripple window counts."""
    return (RAMP_CYCLES + FULL_CYCLES) / f


def burst_stop(f):
    return burst_end(f) + WINDOW_CYCLES[1] / f


def tap_ripples(time, taps, t_end, f):
    """Peak-to-peak of each tap from 20 to 25 cycles after t_end."""
    time = np.asarray(time, dtype=float)
    taps = np.atleast_2d(np.asarray(taps, dtype=float))
    if taps.shape[1] != len(time):
        raise MeasureError(f"{taps.shape[1]} tap samples against {len(time)} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(taps))):
        raise MeasureError("a tap or the time is not finite")
    if f <= 0 or not np.isfinite(f):
        raise MeasureError(f"burst frequency {f} is not positive")

    start = t_end + WINDOW_CYCLES[0] / f
    stop = t_end + WINDOW_CYCLES[1] / f
    slack = 1e-6 / f
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"record {time[0]:.6g} to {time[-1]:.6g} s does not cover the window {start:.6g} to {stop:.6g} s")
    inside = (time >= start - slack) & (time <= stop + slack)
    if np.count_nonzero(inside) < MIN_WINDOW_SAMPLES:
        raise MeasureError(f"{np.count_nonzero(inside)} samples in the ripple window, at least {MIN_WINDOW_SAMPLES} needed")
    window = taps[:, inside]
    return window.max(axis=1) - window.min(axis=1)


def ripple(time, taps, t_end, f):
    """Worst peak-to-peak of any tap in the window, in volts."""
    return float(tap_ripples(time, taps, t_end, f).max())


def headroom_nodes(section, inner="."):
    """Drain and source node of each device of one section that must keep its drain saturated.

    These are the tail cascodes, the bias units, every pair device of A1, A2
    and A3, and the mirror-side equalisers. Diode-connected devices (the
    source diodes and xen) are left out, because their vds is their vgs.
    inner joins an amplifier's instance to its own nets: "." in a schematic,
    "_" in an extraction, which flattens the amplifiers into the section.
    """
    path = f"xdut.xs{section}"

    def amplifier(name, net):
        return f"{path}.{name}{inner}{net}"

    devices = [
        ("xcas1", "tail1", "bias1"), ("xcas2", "tail2", "bias2"), ("xcasq", "tailq", "biasq"),
        ("bias1", "bias1", None), ("bias2", "bias2", None), ("biasq", "biasq", None),
        ("xa1_xep", "m1", "d1p"), ("xa2_xep", "m2", "d2p"),
        ("xa3_xmp", "d1p", "tailq"), ("xa3_xmn", "d1n", "tailq"),
    ]
    nodes = [(f"{name}_s{section}", f"{path}.{drain}", "vss" if source is None else f"{path}.{source}")
             for name, drain, source in devices]
    for name, drain in (("xa1", "d1"), ("xa2", "d2")):
        for side in ("p", "n"):
            nodes.append((f"{name}_xm{side}_s{section}", f"{path}.{drain}{side}", amplifier(name, f"src{side}")))
    return nodes


def amplifier_separator(netlist):
    """How the netlist names an amplifier's own nets inside a section: "_" once extracted, else "."."""
    try:
        text = Path(netlist).read_text().lower()
    except OSError as error:
        raise MeasureError(f"{netlist}: cannot read ({error.strerror})") from None
    if "xa1_srcp" in text:
        return "_"
    if ".subckt hohtap_ota_wide" in text:
        return "."
    raise MeasureError(f"{netlist}: holds neither an extracted section nor the wide amplifier's subcircuit")


def thermal_voltage(celsius):
    try:
        kelvin = float(celsius) + 273.15
    except ValueError:
        raise MeasureError(f"temperature {celsius!r} is not a number") from None
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise MeasureError(f"temperature {celsius} C is not a temperature")
    return BOLTZMANN_OVER_CHARGE * kelvin


def headroom(vectors, devices):
    """Smallest drain-source voltage of each (name, drain, source) over the record, in volts."""
    nodes = sorted({node for _, drain, source in devices for node in (drain, source)})
    found = dict(zip(nodes, require(vectors, nodes, "burst.data")))
    smallest = {}
    for name, drain, source in devices:
        vds = np.asarray(found[drain], dtype=float) - np.asarray(found[source], dtype=float)
        if vds.size == 0 or not np.all(np.isfinite(vds)):
            raise MeasureError(f"{name}: drain-source voltage is empty or not finite")
        smallest[name] = float(vds.min())
    return smallest


def headroom_figures(vectors, devices, celsius):
    """The "name = value" figures: each device's smallest drain-source voltage in mV, then the smallest
    of all in mV and in thermal voltages at the run's temperature, and the name of the device that set it."""
    smallest = headroom(vectors, devices)
    if not smallest:
        raise MeasureError("no device to measure the headroom of")
    worst = min(smallest, key=smallest.get)
    figures = [(f"vds_{name}_mv", 1e3 * vds) for name, vds in smallest.items()]
    figures += [("headroom_mv", 1e3 * smallest[worst]), ("headroom_ut", smallest[worst] / thermal_voltage(celsius))]
    return figures, worst


def parse_section(text):
    """The section number from SIGNOFF_SECTION, which a command line gives as 8.0 and a row as 8."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_SECTION {text!r} is not a number") from None
    if not value.is_integer() or not 1 <= value <= SECTIONS:
        raise MeasureError(f"SIGNOFF_SECTION {text} is not a section from 1 to {SECTIONS}")
    return int(value)


# decks

def section_fn(folder, includes, section):
    """fn of one section from an AC run, as the -90 degree point of vtapN/vtap(N-1)."""
    nominal = nominal_fn(section)
    vectors = ["v(vin)"] + [f"v(vtap{k})" for k in range(1, SECTIONS + 1)]
    sweep = f"ac dec {POINTS_PER_DECADE} {number(nominal / SEARCH_SPAN)} {number(nominal * SEARCH_SPAN)}"
    freq, found = run_analysis(folder, "ac", f"hohtap ac sweep for the fn of section {section}",
                               [*includes, "vsig vsig 0 dc {vcm} ac 1"], sweep, vectors, "frequency", complex_values=True)
    below = "vin" if section == 1 else f"vtap{section - 1}"
    reference, tap = require(found, [below, f"vtap{section}"], "ac.data")
    try:
        return find_fn(freq, tap / reference)
    except MeasureError as error:
        raise MeasureError(f"section {section}, vtap{section}/{below}: {error}") from None


def source_line(f):
    """The burst of burst() as a behavioural source on node vburst.

    A PWL source puts a breakpoint on every point, and ngspice restarts each
    interval at a tenth of its length, which nearly trebled the steps of a
    run. This source has no breakpoints.
    """
    cycles = f"(time * {number(f)})"
    rise = f"min(max({cycles} / {RAMP_CYCLES}, 0), 1)"
    fall = f"min(max(({cycles} - {RAMP_CYCLES + FULL_CYCLES}) / {RAMP_CYCLES}, 0), 1)"
    return (f"bburst vburst 0 v = {AMPLITUDE} * 0.25 * (1 - cos(pi * {rise})) * (1 + cos(pi * {fall}))"
            f" * sin(2 * pi * {cycles})")


def run_burst(folder, includes, f, devices=(), step=None, save_v1=True):
    """The burst transient: taps, v1 of every section and the drain and source nodes of the given devices.

    step defaults to SAMPLES_PER_CYCLE points a cycle of f. Without save_v1, v1 is not saved and comes back empty.
    """
    taps = [f"vtap{k}" for k in range(1, SECTIONS + 1)]
    inner = [f"xdut.xs{k}.v1" for k in range(1, SECTIONS + 1)] if save_v1 else []
    nodes = taps + inner
    nodes += [node for _, drain, source in devices for node in (drain, source)]
    nodes = list(dict.fromkeys(nodes))
    step = 1 / (SAMPLES_PER_CYCLE * f) if step is None else step
    time, vectors = run_transient(folder, "burst", f"hohtap shaped burst at {number(f)} Hz",
                                  [*includes, "vsig vsig vburst dc {vcm}", source_line(f)],
                                  [f"v({node})" for node in nodes], step, burst_stop(f))
    v2 = np.array(require(vectors, taps, "burst.data"))
    v1 = np.array(require(vectors, inner, "burst.data"))
    return time, v1, v2, vectors


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--q35"]):
        print(f"burst: unknown arguments {' '.join(argv)} (only --q35)", file=sys.stderr)
        return 2
    try:
        header, netlist, folder, section, celsius = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                                                "SIGNOFF_SECTION", "SIGNOFF_TEMP")
        section = parse_section(section)
        Path(folder).mkdir(parents=True, exist_ok=True)
        includes = deck_includes(header, netlist, q35=argv == ["--q35"])

        f = section_fn(folder, includes, section)
        inner = amplifier_separator(netlist)
        devices = [device for k in HEADROOM_SECTIONS for device in headroom_nodes(k, inner)]
        time, v1, v2, vectors = run_burst(folder, includes, f, devices)
        worst = ripple(time, v2, burst_end(f), f)
        headrooms, worst_device = headroom_figures(vectors, devices, celsius)
    except MeasureError as error:
        print(f"burst: {error}", file=sys.stderr)
        return 1

    print(f"fn_hz = {number(f)}")
    print(f"ripple_mvpp = {number(1e3 * worst)}")
    for k in range(SECTIONS):
        print(f"v1_min_s{k + 1} = {number(v1[k].min())}")
        print(f"v1_max_s{k + 1} = {number(v1[k].max())}")
        print(f"v2_min_s{k + 1} = {number(v2[k].min())}")
        print(f"v2_max_s{k + 1} = {number(v2[k].max())}")
    for name, value in headrooms:
        print(f"{name} = {number(value)}")
    print(f"burst: least headroom in {worst_device}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
