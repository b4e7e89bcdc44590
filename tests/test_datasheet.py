import json

import numpy as np
import pytest

from hohtap import datasheet
from hohtap.burst import burst_stop
from hohtap.linear import SECTIONS, cascade_taps, nominal_fns

CONFIG = """
[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[spec]]
name = "q_mean"
figure = "ac.q_mean"
min = 2.38
max = 3.22
samples = 2
statistic = "mean"

[[spec]]
name = "burst"
figure = "burst.ripple_mvpp"
max = 1.0
unit = "mVpp"
at = {section = [1]}

[[spec]]
name = "noise"
figure = "noise.vn_uv"
max = 500
unit = "uV"

[[spec]]
name = "thd"
figure = "thd.thd_pct"
max = 5
unit = "%"

[[spec]]
name = "model_agreement"
figure = "model.gain_err_db"
max = 1.5
unit = "dB"
"""

VALUES = [
    ("q_mean", "tt, mean of 2 samples", 2.8126, ""),
    ("q_mean", "ss_cold, mean of 2 samples", 2.6543, ""),
    ("burst", "tt section=1", 0.371, "mVpp"),
    ("burst", "ss_cold section=1", 0.6625, "mVpp"),
    ("noise", "tt", 503.1, "uV"),
    ("noise", "ss_cold", 417.4, "uV"),
    ("thd", "tt", 1.633, "%"),
    ("thd", "ss_cold", 4.25, "%"),
]

EXTRACTED = ("* The cells\n* hohtap_section_s12, extracted by Magic\n.subckt hohtap_section_s12 a b\n.ends\n"
             "* hohtap_section_s58, extracted by Magic\n.subckt hohtap_section_s58 a b\n.ends\n"
             "* hohtap_bias\n.subckt hohtap_bias a b\n.ends\n")


def write_columns(path, scale, axis, vectors):
    names = [scale]
    columns = [axis]
    for name, vector in vectors.items():
        if np.iscomplexobj(vector):
            names += [name, name]
            columns += [vector.real, vector.imag]
        else:
            names.append(name)
            columns.append(vector)
    rows = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in np.array(columns).T]
    path.write_text("\n".join(rows) + "\n")


def run_folder(root, bench, name, files=()):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("")
    (folder / "cells.spice").write_text(EXTRACTED)
    for file, write in files:
        write(folder / file)
    return folder


def ac_data(path):
    freq = np.logspace(np.log10(50), np.log10(20e3), 300)
    taps = cascade_taps(freq, nominal_fns(), 2.8)
    vectors = {"v(vin)": np.ones(len(freq), dtype=complex)}
    vectors.update({f"v(vtap{k + 1})": tap for k, tap in enumerate(taps)})
    write_columns(path, "frequency", freq, vectors)


def burst_data(path):
    time = np.linspace(0, burst_stop(nominal_fns()[0]) * 1.01, 2000)
    vectors = {f"v(vtap{k})": 1.14 + 1e-3 * np.sin(2 * np.pi * 500 * time) for k in range(1, SECTIONS + 1)}
    write_columns(path, "time", time, vectors)


def noise_data(path):
    freq = np.logspace(2, 4, 51)
    write_columns(path, "frequency", freq, {"onoise_spectrum": 1e-5 / (1 + freq / 1e3)})


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff" / "demo.toml"
    config.write_text(CONFIG)
    pending = tmp_path / "signoff" / "pending"
    pending.write_text("# open items\ndemo:spec:model_agreement  not built: the model bench is missing\n")

    run = tmp_path / "build" / "demo"
    (run / "spec").mkdir(parents=True)
    report = {
        "version": "test", "name": "demo", "verdict": "FAIL",
        "checks": {"spec": {"notes": [], "items": [
            {"name": "q_mean", "status": "pass"},
            {"name": "burst", "status": "pass"},
            {"name": "noise", "status": "fail"},
            {"name": "thd", "status": "pass"},
            {"name": "model_agreement", "status": "fail"},
        ]}},
    }
    (run / "report.json").write_text(json.dumps(report))
    lines = ["row,where,value,unit,netlist"] + [f'{row},"{where}",{value},{unit},schematic' for row, where, value, unit in VALUES]
    (run / "spec" / "values.csv").write_text("\r\n".join(lines) + "\r\n")

    for corner in ("tt", "ss_cold"):
        run_folder(run, "ac", corner, [("ac.data", ac_data)])
        for sample in (1, 2):
            run_folder(run, "ac", f"{corner}_sample_{sample}", [("ac.data", ac_data)])
        run_folder(run, "burst", f"{corner}_section_1", [("ac.data", ac_data), ("burst.data", burst_data)])
        run_folder(run, "noise", corner, [("noise.data", noise_data)])
        run_folder(run, "thd", corner)

    out = tmp_path / "doc"
    arguments = [str(run), "--config", str(config), "--pending", str(pending), "--out", str(out), "--without-section"]
    return run, out, arguments


def table_rows(text):
    """Rows of every list-table in the text, as lists of cells."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
        elif line.rstrip() == "     -" and rows:
            rows[-1].append("")
    return rows


def test_table_follows_the_run(project):
    run, out, arguments = project
    assert datasheet.main(arguments) == 0

    text = (out / datasheet.TABLE_FILE).read_text()
    assert text.startswith(".. Generated by python3 -m hohtap.datasheet")
    assert str(run) in text.splitlines()[1]
    rows = {row[0]: row for row in table_rows(text)}
    source = "extracted sections, schematic bias block"
    assert rows["mean section Q over the samples"][1:] == [
        "2.38 to 3.22", "2.813", "2.654", "2.654 (ss_cold, mean of 2 samples)", "met", "demo: ac, 4 runs", source]
    assert rows["ripple at the taps 20 to 25 cycles after a burst with 3-cycle raised-cosine ramps at each section's fn"][2:6] == [
        "0.3710", "0.6625", "0.6625 (ss_cold section=1)", "met"]
    assert rows["noise at tap 8, 100 Hz to 10 kHz, rms"][1:6] == [
        "at most 500 uV", "503.1", "417.4", "503.1 (tt)", "unmet"]
    assert rows["THD at tap 1, 60 mVpp at fn of section 1"][2:4] == ["1.633", "4.250"]
    assert rows["peak gain of tap 8, model against transistors"][2:6] == ["not run", "not run", "", "pending"]
    assert "not built: the model bench is missing" in text

    order = [line for line in text.splitlines() if line and set(line) == {"~"}]
    assert len(order) == 5
    for name in datasheet.IMAGES.values():
        assert (out / name).read_bytes().startswith(b"\x89PNG")
    assert (out / datasheet.CURVES_FILE).read_text().startswith(".. Generated by")


def test_missing_values_fail(project, capsys):
    run, out, arguments = project
    (run / "spec" / "values.csv").unlink()
    assert datasheet.main(arguments) == 1
    assert "values.csv" in capsys.readouterr().err
    assert not out.exists()


def test_missing_row_fails(project, capsys):
    run, out, arguments = project
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith("thd,")))
    assert datasheet.main(arguments) == 1
    assert "row thd has no values" in capsys.readouterr().err
    assert not out.exists()


def test_missing_run_folder_fails(project, capsys):
    run, out, arguments = project
    for file in (run / "spec" / "thd" / "ss_cold").iterdir():
        file.unlink()
    (run / "spec" / "thd" / "ss_cold").rmdir()
    assert datasheet.main(arguments) == 1
    assert "thd/ss_cold is missing" in capsys.readouterr().err
    assert not out.exists()
