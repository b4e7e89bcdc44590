import numpy as np
import pytest

from hohtap.linear import nominal_fn, section_response
from hohtap.section import main, measure
from hohtap.spice import MeasureError


def write(path, freq, columns):
    header = ["frequency"]
    rows = [freq]
    for name, vector in columns.items():
        header += [f"v({name})", f"v({name})"]
        rows += [vector.real, vector.imag]
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in np.array(rows).T]
    path.write_text("\n".join(lines) + "\n")
    return path


def response(tmp_path, fn, q, section, gain=0.99):
    freq = 50 * 10 ** (np.arange(0, 261) / 100)
    # vin behind the source resistance carries a small phase, which the ratio removes
    vin = 1 / (1 + 2j * np.pi * freq * 1e-7)
    vout = vin * section_response(freq, fn, q, gain)
    return write(tmp_path / "section.data", freq, {"vin": vin, "vout": vout})


# known answers

@pytest.mark.parametrize("section, q", [(1, 2.8), (8, 2.4), (8, 3.1)])
def test_fit_of_a_known_section(tmp_path, section, q):
    fn = 0.93 * nominal_fn(section)
    result = dict(measure(response(tmp_path, fn, q, section), section))
    assert result["q"] == pytest.approx(q, rel=0.01)
    assert result["fn_hz"] == pytest.approx(fn, rel=0.01)


def test_q_halved_and_doubled_are_told_apart(tmp_path):
    results = [dict(measure(response(tmp_path, 4000.0, q, 1), 1))["q"] for q in (1.4, 2.8, 5.6)]
    assert results == pytest.approx([1.4, 2.8, 5.6], rel=0.01)


def test_printed_lines(tmp_path, capsys):
    path = response(tmp_path, 500.0, 2.8, 8)
    assert main([str(path), "8.0"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["q", "fn_hz"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(2.8, rel=0.01)


# bad input

def test_missing_output_fails(tmp_path, capsys):
    freq = 50 * 10 ** (np.arange(0, 261) / 100)
    path = write(tmp_path / "section.data", freq, {"vin": np.ones(len(freq), dtype=complex)})
    with pytest.raises(MeasureError, match="missing"):
        measure(path, 1)
    assert main([str(path), "1"]) == 1


def test_garbled_file_fails(tmp_path):
    path = response(tmp_path, 4000.0, 2.8, 1)
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:25] + "x" + lines[40][26:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure(path, 1)
    assert main([str(path), "1"]) == 1


def test_missing_file_and_section_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SECTION", raising=False)
    assert main([str(tmp_path / "none.data"), "1"]) == 1
    assert main([str(response(tmp_path, 4000.0, 2.8, 1))]) == 1
    assert main([str(response(tmp_path, 4000.0, 2.8, 1)), "9"]) == 1


def test_sweep_that_misses_the_section_fails(tmp_path):
    # the response of section 1 read as section 8 leaves fn outside the search band
    with pytest.raises(MeasureError):
        measure(response(tmp_path, 4000.0, 2.8, 1), 8)
