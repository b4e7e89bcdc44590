import numpy as np
import pytest

from hohtap.linear import nominal_fn, section_response
from hohtap.section import main, measure
from hohtap.spice import MeasureError


def write(path, freq, columns):
    header = ["frequency"]
    rows = [freq]
    for name, vector in columns.items():
        label = f"v({name})" if name.startswith("v") else name
        header += [label, label]
        rows += [vector.real, vector.imag]
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in np.array(rows).T]
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep():
    return 50 * 10 ** (np.arange(0, 261) / 100)


def response(tmp_path, fn, q, position, gain=0.99, written=None):
    freq = sweep()
    # the driving section's peak rides on vin, which the ratio removes
    vin = section_response(freq, 0.97 * fn, q, gain)
    vout = vin * section_response(freq, fn, q, gain)
    column = np.full(len(freq), position if written is None else written, dtype=complex)
    return write(tmp_path / "section.data", freq, {"vin": vin, "vout": vout, "cascade_position": column})


# known answers

@pytest.mark.parametrize("position, q", [(1, 2.8), (8, 2.4), (8, 3.1), (5, 2.6)])
def test_fit_of_a_known_section(tmp_path, position, q):
    fn = 0.93 * nominal_fn(position)
    result = dict(measure(response(tmp_path, fn, q, position)))
    assert result["q"] == pytest.approx(q, rel=0.01)
    assert result["fn_hz"] == pytest.approx(fn, rel=0.01)
    assert result["position"] == position


def test_q_halved_and_doubled_are_told_apart(tmp_path):
    results = [dict(measure(response(tmp_path, 4000.0, q, 1)))["q"] for q in (1.4, 2.8, 5.6)]
    assert results == pytest.approx([1.4, 2.8, 5.6], rel=0.01)


def test_printed_lines(tmp_path, capsys):
    path = response(tmp_path, 500.0, 2.8, 8)
    assert main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["q", "fn_hz", "position"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(2.8, rel=0.01)
    assert float(lines[2].split(" = ")[1]) == 8


# bad input

def test_missing_output_fails(tmp_path):
    freq = sweep()
    ones = np.ones(len(freq), dtype=complex)
    path = write(tmp_path / "section.data", freq, {"vin": ones, "cascade_position": ones})
    with pytest.raises(MeasureError, match="missing"):
        measure(path)
    assert main([str(path)]) == 1


def test_missing_position_fails(tmp_path):
    freq = sweep()
    vin = np.ones(len(freq), dtype=complex)
    path = write(tmp_path / "section.data", freq, {"vin": vin, "vout": vin * section_response(freq, 4000.0, 2.8, 0.99)})
    with pytest.raises(MeasureError, match="cascade_position"):
        measure(path)


@pytest.mark.parametrize("written", [0, 9, 1.5])
def test_position_out_of_the_cascade_fails(tmp_path, written):
    with pytest.raises(MeasureError, match="not a position"):
        measure(response(tmp_path, 4000.0, 2.8, 1, written=written))


def test_position_that_changes_fails(tmp_path):
    path = response(tmp_path, 4000.0, 2.8, 1)
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    fields[-2] = "2.0000000000e+00"
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="one constant"):
        measure(path)


def test_garbled_file_fails(tmp_path):
    path = response(tmp_path, 4000.0, 2.8, 1)
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:25] + "x" + lines[40][26:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure(path)
    assert main([str(path)]) == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([str(tmp_path / "none.data")]) == 1
    assert main([]) == 2


def test_sweep_that_misses_the_section_fails(tmp_path):
    # the response of section 1 read as section 8 leaves fn outside the search band
    with pytest.raises(MeasureError):
        measure(response(tmp_path, 4000.0, 2.8, 1, written=8))
