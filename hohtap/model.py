import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from .fit import fit_cascade
from .linear import SECTIONS
from .spice import (MeasureError, deck_includes, environment, number, print_figures, read_wrdata, require,
                    section_cells,
                    run_analysis, run_control)

OSDI = Path("build/models/hohtap_section.osdi")
SWEEP = 0.3
SWEEP_STEP = 0.005
AC_SWEEP = "ac dec 100 50 20k"
SOURCE_OHMS = "10k"
TAP_LOAD = "sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
# the q lines held as the q-mode input holds them for Q 2.8
SUPPLY = ["vsupply vdd 0 {vdd}", "vground vss 0 0", "rqhigh qhigh vss 1k", "rqlow qlow vdd 1k"]
MAX_FIT_RESIDUAL = 0.02
DRIVES = ("in", "v1", "out")


def sections():
    return range(1, SECTIONS + 1)


def peak_db(response):
    return float(20 * np.log10(np.abs(response).max()))


# the transistor cascade

def run_cascade(folder, includes):
    """Tap responses of the cascade, and the bias and node levels of each section at its operating point."""
    taps = [f"v(vtap{k})" for k in sections()]
    levels = ["v(vin)", *taps, *[f"v(xdut.xs{k}.v1)" for k in sections()], *[f"v(xdut.vtau{k})" for k in sections()]]
    control = [
        "dc vdummy 0 0 1",
        "wrdata cascade_op.data " + " ".join(levels),
        AC_SWEEP,
        "wrdata cascade_ac.data v(vin) " + " ".join(taps),
    ]
    lines = [*includes, "vsig vsig 0 dc {vcm} ac 1", "vdummy dummy 0 0"]
    run_control(folder, "cascade", "hohtap model bench: the transistor cascade", lines, control,
                ["cascade_op.data", "cascade_ac.data"])

    _, op = read_wrdata(Path(folder) / "cascade_op.data", "v-sweep", complex_values=False)
    values = np.array([vector[0] for vector in require(op, [_key(name) for name in levels], "cascade_op.data")])
    nodes = values[:SECTIONS + 1]
    levels = {
        "in": nodes[:-1],
        "out": nodes[1:],
        "v1": values[SECTIONS + 1:2 * SECTIONS + 1],
        "vtau": values[2 * SECTIONS + 1:],
    }
    freq, ac = read_wrdata(Path(folder) / "cascade_ac.data", "frequency", complex_values=True)
    vin, *responses = require(ac, ["vin", *[f"vtap{k}" for k in sections()]], "cascade_ac.data")
    return levels, freq, np.array(responses) / vin


def _key(vector):
    match = re.fullmatch(r"v\((.+)\)", vector)
    return match.group(1) if match else vector


# block runs of the drawn section

def open_section(netlist, cell):
    """The section's subcircuit from the netlist, renamed, with its inner node v1 as a last port."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*$", text,
                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasureError(f"{netlist}: no subcircuit {cell}")
    ports, body = match.group(1).split(), match.group(2)
    if "v1" in ports or not re.search(r"(?<![\w.])v1(?![\w.])", body):
        raise MeasureError(f"{netlist}: {cell} has no inner node named v1")
    return [f".subckt {cell}_open {' '.join(ports)} v1", *body.rstrip("\n").split("\n"), f".ends {cell}_open"]


def run_open(folder, header, netlist, levels):
    """Every section with v1 and vout held at their cascade levels and the next section on vout.

    Two dc sweeps (vin, then vout) give the amplifiers' large-signal curves,
    and three ac runs, one node driven at a time, give the admittances.
    """
    cells = section_cells()
    lines = [f'.include "{header}"', f'.include "{netlist}"', *SUPPLY, "vx1 x1 0 0", "vx2 x2 0 0", "vdummy dummy 0 0"]
    for cell in sorted(set(cells)):
        lines += open_section(netlist, cell)
    for k in sections():
        lines += [
            f"bin{k} sigb{k} 0 v = {number(levels['in'][k - 1])} + v(x1)",
            f"vacin{k} sig{k} sigb{k} dc 0 ac 1",
            f"rsig{k} sig{k} in{k} {SOURCE_OHMS}",
            f"vtau{k} tau{k} 0 {number(levels['vtau'][k - 1])}",
            f"vacv1{k} n1_{k} 0 dc {number(levels['v1'][k - 1])} ac 1",
            f"bout{k} outb{k} 0 v = {number(levels['out'][k - 1])} - v(x2)",
            f"vacout{k} out{k} outb{k} dc 0 ac 1",
            f"xopen{k} in{k} out{k} iout{k} tau{k} qhigh qlow vdd vss n1_{k} {cells[k - 1]}_open",
            f"vamp{k} iout{k} load{k} 0",
            f"xload{k} load{k} load{k} vss vss {TAP_LOAD}",
        ]
        # each tap carries the fixture's 10 ff probe; the next section's input is the model's own
        lines.append(f"cprobe{k} out{k} vss 10f")

    node_currents = [f"i(vacv1{k}) i(vacout{k})" for k in sections()]
    inputs = [f"v(in{k})" for k in sections()]
    ac_currents = [f"i(vacin{k}) i(vacv1{k}) i(vacout{k})" for k in sections()]
    control = [
        "dc vdummy 0 0 1",
        "wrdata open_op.data " + " ".join(f"i(vamp{k})" for k in sections()),
        f"dc vx1 {-SWEEP} {SWEEP} {SWEEP_STEP}",
        "wrdata open_vin.data " + " ".join(node_currents),
        f"dc vx2 {-SWEEP} {SWEEP} {SWEEP_STEP}",
        "wrdata open_vout.data " + " ".join(node_currents),
    ]
    for drive in DRIVES:
        others = [other for other in DRIVES if other != drive]
        control += [f"alter @vac{other}{k}[acmag] = 0" for other in others for k in sections()]
        control += [f"alter @vac{drive}{k}[acmag] = 1" for k in sections()]
        control += [AC_SWEEP, f"wrdata open_ac_{drive}.data " + " ".join(ac_currents + inputs)]
    outputs = ["open_op.data", "open_vin.data", "open_vout.data", *[f"open_ac_{drive}.data" for drive in DRIVES]]
    run_control(folder, "open", "hohtap model bench: the drawn section with its loops held open", lines, control,
                outputs)

    folder = Path(folder)
    _, op = read_wrdata(folder / "open_op.data", "v-sweep", complex_values=False)
    taps = np.array([vector[0] for vector in require(op, [f"i(vamp{k})" for k in sections()], "open_op.data")])
    sweeps = {}
    for drive in ("vin", "vout"):
        x, vectors = read_wrdata(folder / f"open_{drive}.data", "v-sweep", complex_values=False)
        currents = require(vectors, [key for k in sections() for key in (f"i(vacv1{k})", f"i(vacout{k})")],
                           f"open_{drive}.data")
        sweeps[drive] = (x, np.array(currents).reshape(SECTIONS, 2, -1))
    admittances = {}
    for drive in DRIVES:
        freq, vectors = read_wrdata(folder / f"open_ac_{drive}.data", "frequency", complex_values=True)
        names = [key for k in sections() for key in (f"i(vacin{k})", f"i(vacv1{k})", f"i(vacout{k})")]
        found = require(vectors, names + [f"in{k}" for k in sections()], f"open_ac_{drive}.data")
        # rows: the current into the section's input, then what the section drives into v1 and vout
        currents = np.array(found[:3 * SECTIONS]).reshape(SECTIONS, 3, -1) * np.array([-1, 1, 1])[None, :, None]
        if drive == "in":
            currents = currents / np.array(found[3 * SECTIONS:])[:, None, :]
        admittances[drive] = currents
    return taps, sweeps, freq, admittances


# parameters

def tanh_fit(x, current):
    """Saturation current of a tanh with an offset and a linear term, fitted to a dc sweep.

    The fitted width is not used: the model's linear range is the saturation
    current over the gm at balance, which the ac runs give.
    """
    def shape(x, saturation, linear_range, centre, offset, slope):
        return saturation * np.tanh((x - centre) / linear_range) + offset + slope * x

    span = current.max() - current.min()
    if not np.all(np.isfinite(current)) or span <= 0:
        raise MeasureError("a dc sweep's current is flat or not finite")
    guess = [0.5 * span * np.sign(current[-1] - current[0]), 0.1, 0.0, 0.5 * (current.max() + current.min()), 0.0]
    try:
        values, _ = optimize.curve_fit(shape, x, current, p0=guess, maxfev=20000)
    except RuntimeError as error:
        raise MeasureError(f"tanh fit failed: {error}") from None
    residual = np.sqrt(np.mean((shape(x, *values) - current) ** 2)) / span
    if residual > MAX_FIT_RESIDUAL:
        raise MeasureError(f"tanh fit leaves {100 * residual:.3g}% rms error")
    return abs(values[0])


def lag(admittance, w):
    """Time constant of a first-order lag with the admittance's phase at w."""
    return float(max(0.0, np.tan(-np.angle(admittance)) / w))


def section_parameters(k, fn, taps, sweeps, freq, admittances, levels):
    """One section's model parameters from its block runs, at the frequency fn where the lags are read."""
    index = k - 1
    dc = 0
    at = int(np.argmin(np.abs(np.log(freq / fn))))
    w = 2 * np.pi * freq[at]

    def y(drive, node, point):
        return admittances[drive][index, ("in", "v1", "out").index(node), point]

    g1 = y("in", "v1", dc).real
    gq = -y("out", "v1", dc).real
    g2 = y("v1", "out", dc).real
    if min(g1, gq, g2) <= 0:
        raise MeasureError(f"section {k}: an amplifier's gm is not positive ({g1:.3g}, {g2:.3g}, {gq:.3g} S)")

    # what flows when every node moves together is the output conductance
    go1 = -sum(y(drive, "v1", dc) for drive in DRIVES).real
    go2 = -sum(y(drive, "out", dc) for drive in DRIVES).real

    # the input gate couples to ground, v1 and vout
    cin1 = -y("v1", "in", at).imag / w
    cin2 = -y("out", "in", at).imag / w
    cin = y("in", "in", at).imag / w - cin1 - cin2

    lag1 = lag(y("in", "v1", at) - 1j * w * cin1, w)
    lagq = lag(-y("out", "v1", at), w)
    lag2 = lag(y("v1", "out", at), w)

    # each node's capacitance is what its own admittance leaves after the lagged amplifiers
    def lagged(g, tau):
        return g / (1 + 1j * w * tau)

    c1 = -(y("v1", "v1", at) - lagged(gq, lagq) + lagged(g1, lag1)).imag / w - cin1
    c2 = -(y("out", "out", at) + lagged(g2, lag2)).imag / w - cin2

    x_in, vin_sweep = sweeps["vin"]
    x_out, vout_sweep = sweeps["vout"]
    i1 = tanh_fit(x_in, vin_sweep[index, 0])
    iq = tanh_fit(x_out, vout_sweep[index, 0])
    i2 = tanh_fit(x_out, vout_sweep[index, 1])

    return {
        "i1": i1, "i2": i2, "iq": iq,
        "vl1": i1 / g1, "vl2": i2 / g2, "vlq": iq / gq,
        "lag1": lag1, "lag2": lag2, "lagq": lagq,
        "c1": c1, "c2": c2, "cin": cin, "cin1": cin1, "cin2": cin2,
        "go1": max(go1, 0.0), "go2": max(go2, 0.0),
        "vcm": float(levels["in"][index]),
        "tap_ratio": float(taps[index] / (0.5 * i2)),
    }


def parameters(folder, header, netlist, levels, fns):
    """Model parameters of every section, from block runs at the cascade's bias and levels."""
    taps, sweeps, freq, admittances = run_open(folder, header, netlist, levels)
    return [section_parameters(k, fns[k - 1], taps, sweeps, freq, admittances, levels) for k in sections()]


# the model cascade

def model_lines(params, osdi):
    """A cascade of model sections on the fixture's input and supply, its taps on fixed levels."""
    lines = ["vsupply vdd 0 {vdd}", "vground vss 0 0"]
    for k, values in enumerate(params, start=1):
        cards = " ".join(f"{name}={number(value)}" for name, value in values.items())
        node_in = "vin" if k == 1 else f"vtap{k - 1}"
        lines += [
            f".model section{k} hohtap_section {cards}",
            f"nsection{k} {node_in} vtap{k} iout{k} vdd vss section{k}",
            f"vload{k} iout{k} 0 0.5",
            f"cprobe{k} vtap{k} vss 10f",
        ]
    return lines, [f"pre_osdi {osdi}"]


def run_model_cascade(folder, header, params, osdi, vcm):
    lines, pre = model_lines(params, osdi)
    lines = [f'.include "{header}"', *lines, f"vsig vsig 0 dc {number(vcm)} ac 1", f"rsig vsig vin {SOURCE_OHMS}"]
    vectors = ["v(vin)", *[f"v(vtap{k})" for k in sections()]]
    freq, ac = run_analysis(folder, "model_ac", "hohtap model bench: the model cascade", lines, AC_SWEEP, vectors,
                            "frequency", complex_values=True, pre=pre)
    vin, *responses = require(ac, ["vin", *[f"vtap{k}" for k in sections()]], "model_ac.data")
    return freq, np.array(responses) / vin


def extract(folder, header, netlist):
    """The transistor cascade's run, then every section's parameters from block runs at its bias.

    Returns the parameters, the cascade's input level, and the cascade's
    frequencies and tap responses.
    """
    levels, freq, transistor = run_cascade(folder, deck_includes(header, netlist))
    fns, _ = fit_cascade(freq, np.ones(len(freq)), transistor)
    params = parameters(folder, header, netlist, levels, fns)
    write_parameters(Path(folder) / "parameters.csv", params)
    return params, float(levels["in"][0]), freq, transistor


def measure(folder, header, netlist, osdi):
    if not Path(osdi).is_file():
        raise MeasureError(f"{osdi} is missing; 'make model' compiles it")
    params, vcm, freq, transistor = extract(folder, header, netlist)
    model_freq, model = run_model_cascade(folder, header, params, Path(osdi).resolve(), vcm)
    model_fns, model_qs = fit_cascade(model_freq, np.ones(len(model_freq)), model)

    transistor_peak, model_peak = peak_db(transistor[-1]), peak_db(model[-1])
    return [
        ("gain_err_db", abs(model_peak - transistor_peak)),
        ("transistor_peak_db", transistor_peak),
        ("model_peak_db", model_peak),
        ("fn1_hz", model_fns[0]),
        (f"fn{SECTIONS}_hz", model_fns[-1]),
        ("q_mean", model_qs.mean()),
    ]


def write_parameters(path, params):
    names = list(params[0])
    rows = [",".join(["section", *names])]
    rows += [",".join([str(k), *(number(values[name]) for name in names)]) for k, values in enumerate(params, start=1)]
    Path(path).write_text("\n".join(rows) + "\n")


def main():
    def compute():
        header, netlist, folder = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        return measure(folder, header, netlist, OSDI)

    return print_figures("model", compute)


if __name__ == "__main__":
    sys.exit(main())
