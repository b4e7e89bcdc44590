from pathlib import Path

import numpy as np
import pytest

from hohtap import model
from hohtap.linear import SECTIONS
from hohtap.spice import CASCADE, MeasureError, read_wrdata, run_control, section_cells

ROOT = Path(__file__).parents[1]
OSDI = ROOT / model.OSDI

KNOWN = {
    "i1": 37e-9, "i2": 18.5e-9, "iq": 19.5e-9,
    "vl1": 0.152, "vl2": 0.147, "vlq": 0.0645,
    "lag1": 0.7e-6, "lag2": 1.3e-6, "lagq": 0.85e-6,
    "c1": 7.1e-12, "c2": 7.1e-12, "cin": 57e-15, "cin1": 26e-15, "cin2": 1.6e-15,
    "go1": 0.17e-9, "go2": 0.055e-9,
    "vcm": 1.14, "tap_ratio": 0.34,
}


def lagged(g, tau, freq):
    return g / (1 + 2j * np.pi * freq * tau)


def admittances(p, freq):
    """Each drive's admittances from the model's equations: the input's current, then v1's and vout's."""
    s = 2j * np.pi * freq
    a1 = lagged(p["i1"] / p["vl1"], p["lag1"], freq)
    a2 = lagged(p["i2"] / p["vl2"], p["lag2"], freq)
    aq = lagged(p["iq"] / p["vlq"], p["lagq"], freq)
    rows = {
        "in": [s * (p["cin"] + p["cin1"] + p["cin2"]), a1 + s * p["cin1"], s * p["cin2"]],
        "v1": [-s * p["cin1"], aq - a1 - p["go1"] - s * (p["c1"] + p["cin1"]), a2],
        "out": [-s * p["cin2"], -aq, -a2 - p["go2"] - s * (p["c2"] + p["cin2"])],
    }
    return {drive: np.tile(np.array(row)[None], (SECTIONS, 1, 1)) for drive, row in rows.items()}


def sweeps(p):
    x = np.linspace(-model.SWEEP, model.SWEEP, 121)
    a1 = p["i1"] * np.tanh(x / p["vl1"]) + 1e-11 * x
    aq = -p["iq"] * np.tanh(x / p["vlq"]) + 2e-12
    a2 = p["i2"] * np.tanh(x / p["vl2"])
    vin = np.tile(np.array([a1, np.zeros_like(x)])[None], (SECTIONS, 1, 1))
    vout = np.tile(np.array([aq, a2])[None], (SECTIONS, 1, 1))
    return {"vin": (x, vin), "vout": (x, vout)}


def recover(p, fn=3900.0):
    freq = 50 * 10 ** (np.arange(0, 261) / 100)
    levels = {"in": np.full(SECTIONS, p["vcm"])}
    taps = np.full(SECTIONS, p["tap_ratio"] * 0.5 * p["i2"])
    sweep = {drive: (x, currents.copy()) for drive, (x, currents) in sweeps(p).items()}
    return model.section_parameters(1, fn, taps, sweep, freq, admittances(p, freq), levels)


# parameters from block runs

def test_known_parameters_come_back():
    found = recover(KNOWN)
    assert set(found) == set(KNOWN)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=0.02, abs=1e-18), name


@pytest.mark.parametrize("name", ["i1", "iq", "c2", "lagq", "vlq"])
def test_a_doubled_parameter_is_seen(name):
    changed = dict(KNOWN, **{name: 2 * KNOWN[name]})
    assert recover(changed)[name] == pytest.approx(2 * KNOWN[name], rel=0.02)


def test_a_negative_gm_fails():
    freq = 50 * 10 ** (np.arange(0, 261) / 100)
    wrong = admittances(KNOWN, freq)
    wrong["in"][:, 1] *= -1
    with pytest.raises(MeasureError, match="not positive"):
        model.section_parameters(1, 3900.0, np.ones(SECTIONS), sweeps(KNOWN), freq, wrong,
                                 {"in": np.full(SECTIONS, 1.14)})


def test_tanh_fit_recovers_the_saturation_current():
    x = np.linspace(-0.3, 0.3, 121)
    assert model.tanh_fit(x, 20e-9 * np.tanh((x - 0.004) / 0.15) + 3e-12) == pytest.approx(20e-9, rel=1e-3)
    assert model.tanh_fit(x, -20e-9 * np.tanh(x / 0.065)) == pytest.approx(20e-9, rel=1e-3)


def test_tanh_fit_refuses_a_flat_or_shapeless_sweep():
    x = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(MeasureError, match="flat"):
        model.tanh_fit(x, np.zeros_like(x))
    with pytest.raises(MeasureError):
        model.tanh_fit(x, 1e-9 * np.sign(np.sin(40 * x)))


def test_lag_reads_the_phase():
    w = 2 * np.pi * 1000
    assert model.lag(1 / (1 + 1j * w * 2e-6), w) == pytest.approx(2e-6, rel=1e-6)
    assert model.lag(1 + 0.01j, w) == 0.0


# the drawn section's netlist

NETLIST = """* extracted
.subckt hohtap_section_s12 vin vout iout vtau qhigh qlow vdd vss
X0 v1 vin tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
X1 v1 vss sky130_fd_pr__cap_mim_m3_1 l=57.6 w=57.6
.ends hohtap_section_s12
.subckt hohtap_bias ibias vdd vss
.ends hohtap_bias
"""


def test_open_section_exposes_v1(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    lines = model.open_section(netlist, "hohtap_section_s12")
    assert lines[0] == ".subckt hohtap_section_s12_open vin vout iout vtau qhigh qlow vdd vss v1"
    assert lines[-1] == ".ends hohtap_section_s12_open"
    assert len(lines) == 4


def test_open_section_needs_a_v1_and_the_section(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace(" v1 ", " n1 "))
    with pytest.raises(MeasureError, match="v1"):
        model.open_section(netlist, "hohtap_section_s12")
    netlist.write_text(NETLIST.replace("hohtap_section_s12", "other"))
    with pytest.raises(MeasureError, match="no subcircuit"):
        model.open_section(netlist, "hohtap_section_s12")


def test_section_cells_reads_each_position(tmp_path):
    assert section_cells() == ["hohtap_section_s12"] * 2 + ["hohtap_section_s34"] * 2 + ["hohtap_section_s58"] * 4
    cascade = tmp_path / "cascade.spice"
    cascade.write_text(CASCADE.read_text().replace("xs7 ", "xseven "))
    with pytest.raises(MeasureError, match="xs7"):
        section_cells(cascade)


# the compiled model against its own equations

def test_compiled_section_follows_its_equations(tmp_path):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing; 'make model' compiles it")
    cards = " ".join(f"{name}={value:.9g}" for name, value in KNOWN.items())
    lines = [
        ".param vdd=1.8",
        "vsupply vdd 0 1.8",
        "vground vss 0 0",
        f".model section hohtap_section {cards}",
        "vsig vin 0 dc 1.14 ac 1",
        "nsection vin vout iout vdd vss section",
        "vload iout 0 0.5",
    ]
    control = [f"pre_osdi {OSDI}", "ac dec 50 100 20k", "wrdata section.data v(vout)"]
    run_control(tmp_path, "section", "model section", lines, control, ["section.data"])
    freq, vectors = read_wrdata(tmp_path / "section.data", "frequency", complex_values=True)

    p = admittances(KNOWN, freq)
    # v1 and vout from their two node equations with vin at 1
    a = np.array([[p["v1"][0, 1], p["out"][0, 1]], [p["v1"][0, 2], p["out"][0, 2]]]).transpose(2, 0, 1)
    b = -np.array([p["in"][0, 1], p["in"][0, 2]]).T
    expected = np.linalg.solve(a, b[..., None])[:, 1, 0]
    assert np.abs(vectors["vout"] / expected - 1).max() < 1e-3


def test_model_lines_name_every_section():
    lines, pre = model.model_lines([KNOWN] * SECTIONS, Path("/x/hohtap_section.osdi"))
    assert pre == ["pre_osdi /x/hohtap_section.osdi"]
    instances = [line for line in lines if line.startswith("nsection")]
    assert instances[0].split()[1:3] == ["vin", "vtap1"]
    assert instances[-1].split()[1:3] == [f"vtap{SECTIONS - 1}", f"vtap{SECTIONS}"]
