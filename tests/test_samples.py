import pytest

from hohtap.samples import main, sample_values
from hohtap.spice import MeasureError


def write_runs(folder, values, name="command.log"):
    for sample, value in values.items():
        run = folder / f"ff_hot_section_1.0_sample_{sample}"
        run.mkdir(parents=True)
        (run / name).write_text(f"fn_hz = 4300\nripple_mvpp = {value}\nheadroom_mv = 30\n")
    nominal = folder / "ff_hot_section_1.0"
    nominal.mkdir(exist_ok=True)
    (nominal / name).write_text("ripple_mvpp = 9.9\n")


@pytest.mark.parametrize("values", [{1: 0.4, 2: 2.5, 3: 1.2}, {1: 2.5, 2: 0.4, 3: 1.2}])
def test_count_and_worst(tmp_path, capsys, values):
    write_runs(tmp_path, values)
    assert sample_values(tmp_path, "ripple_mvpp", 3) == values
    assert main([str(tmp_path), "ripple_mvpp", "1", "3"]) == 0
    worst = max(values, key=values.get)
    assert f"2 of 3 samples over 1, worst 2.5 (sample {worst})" in capsys.readouterr().out


def test_missing_sample_fails(tmp_path):
    write_runs(tmp_path, {1: 0.4, 3: 1.2})
    with pytest.raises(MeasureError, match="samples"):
        sample_values(tmp_path, "ripple_mvpp", 3)


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, {1: 0.4, 2: 0.5})
    (tmp_path / "ff_hot_section_1.0_sample_2" / "command.log").write_text("fn_hz = 4300\n")
    with pytest.raises(MeasureError, match="no ripple_mvpp"):
        sample_values(tmp_path, "ripple_mvpp", 2)


@pytest.mark.parametrize("garbled", ["nan?", "nan", "inf"])
def test_garbled_figure_fails(tmp_path, capsys, garbled):
    write_runs(tmp_path, {1: garbled, 2: 0.5})
    assert main([str(tmp_path), "ripple_mvpp", "1", "2"]) == 1
    assert "not a number" in capsys.readouterr().err
