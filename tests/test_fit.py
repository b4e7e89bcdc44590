import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hohtap.fit import find_fn, fit_section, measure
from hohtap.linear import cascade_taps, nominal_fns, section_response
from hohtap.spice import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
FNS = [4000.0, 2971.99, 2208.18, 1640.67, 1219.01, 905.72, 672.95, 500.0]
UNEQUAL_Q = [2.5, 3.1, 2.7, 3.4, 2.6, 2.9, 3.2, 2.4]


def figures(name):
    return dict(measure(CASES / name))


def check_cascade(result, qs):
    for k, (fn, q) in enumerate(zip(FNS, qs), start=1):
        assert result[f"fn{k}_hz"] == pytest.approx(fn, rel=0.01)
        assert result[f"q{k}"] == pytest.approx(q, rel=0.02)
    assert result["q_mean"] == pytest.approx(np.mean(qs), rel=0.02)
    assert result["fn_ratio_min"] == pytest.approx(8 ** (1 / 7), rel=0.01)


# known answers

def test_nominal_cascade():
    check_cascade(figures("nominal.data"), [2.8] * 8)


def test_unequal_q_and_dc_gain():
    check_cascade(figures("unequal_q.data"), UNEQUAL_Q)


def test_dc_gain_is_fitted():
    freq = np.logspace(np.log10(50), np.log10(20e3), 200)
    fn, q, gain, residual = fit_section(freq, section_response(freq, 1000.0, 2.8, 0.97))
    assert (fn, q, gain) == pytest.approx((1000.0, 2.8, 0.97), rel=1e-6)
    assert residual < 1e-6


def test_printed_order():
    names = [name for name, _ in measure(CASES / "nominal.data")]
    assert names[:3] == ["fn1_hz", "fn8_hz", "fn_ratio_min"]
    assert names[3:12] == [f"q{k}" for k in range(1, 9)] + ["q_mean"]
    assert names[12:] == [f"fn{k}_hz" for k in range(2, 8)]


@pytest.mark.parametrize("name, expected", [("fn_dip_early.data", 0.90), ("fn_dip_late.data", 0.85)])
def test_fn_ratio_min_picks_the_smallest(name, expected):
    result = figures(name)
    assert result["fn_ratio_min"] == pytest.approx(expected, rel=1e-3)
    ratios = [result[f"fn{k}_hz"] / result[f"fn{k + 1}_hz"] for k in range(1, 8)]
    assert min(ratios) == pytest.approx(expected, rel=1e-3)


# data that must fail

@pytest.mark.parametrize("name, message", [
    ("stops_3khz.data", "does not cover"),
    ("starts_400hz.data", "does not cover"),
    ("garbled.data", "not a number"),
    ("missing_column.data", "vtap5"),
    ("nan.data", "not finite"),
    ("empty.data", "no data rows"),
    ("frequency_order.data", "does not increase"),
    ("third_order.data", "rms error"),
    ("no_singlescale.data", "more than once"),
    ("negative_q.data", "section 3"),
])
def test_bad_data_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        measure(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure(tmp_path / "ac.data")


def test_too_few_points_fails():
    freq = np.logspace(np.log10(50), np.log10(20e3), 14)
    with pytest.raises(MeasureError, match="points around fn"):
        fit_section(freq, section_response(freq, 1000.0, 2.8))


# command line

def run_fit(*args, env=None):
    return subprocess.run(
        [sys.executable, "-m", "hohtap.fit", *args], cwd=ROOT, capture_output=True, text=True,
        env={**os.environ, **(env or {})},
    )


def test_command_prints_figures():
    result = run_fit(str(CASES / "nominal.data"))
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["fn8_hz"]) == pytest.approx(500.0, rel=0.01)
    assert len(lines) == 18


def test_command_reads_the_run_folder(tmp_path):
    (tmp_path / "ac.data").write_text((CASES / "unequal_q.data").read_text())
    result = run_fit(env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0
    assert "q4 = 3.4" in result.stdout


@pytest.mark.parametrize("name", ["stops_3khz.data", "garbled.data", "does_not_exist.data"])
def test_command_fails_without_figures(name):
    result = run_fit(str(CASES / name))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("fit: ")


# -90 degree point

def test_find_fn_uses_the_adjacent_tap_ratio():
    freq = 50 * 10 ** (np.arange(261) / 100)
    taps = cascade_taps(freq, nominal_fns(), 2.8)
    assert find_fn(freq, taps[7] / taps[6]) == pytest.approx(500.0, rel=0.005)
    assert find_fn(freq, taps[0]) == pytest.approx(4000.0, rel=0.005)


def test_tap_to_input_phase_is_not_the_section_fn():
    freq = 50 * 10 ** (np.arange(261) / 100)
    taps = cascade_taps(freq, nominal_fns(), 2.8)
    to_input = find_fn(freq, taps[7])
    assert to_input == pytest.approx(402.0, rel=0.01)
    assert to_input < 0.85 * find_fn(freq, taps[7] / taps[6])

    # the wrapped phase crosses -90 degrees on the way down four times
    wrapped = np.angle(taps[7], deg=True) + 90
    down = np.flatnonzero((wrapped[:-1] > 0) & (wrapped[1:] <= 0))
    fraction = wrapped[down] / (wrapped[down] - wrapped[down + 1])
    crossings = freq[down] * (freq[down + 1] / freq[down]) ** fraction
    assert crossings == pytest.approx([402, 872, 1660, 3208], rel=0.005)


def test_find_fn_raises_on_two_crossings():
    freq = np.logspace(2, 4, 300)
    # a low-pass at 500 Hz with a pair of zeros at 2 kHz returns the phase to zero
    ratio = section_response(freq, 500.0, 2.8) / section_response(freq, 2000.0, 2.8)
    with pytest.raises(MeasureError, match="2 crossings"):
        find_fn(freq, ratio)


def test_find_fn_interpolates_in_log_frequency():
    freq = np.logspace(2, 4, 21)
    assert find_fn(freq, section_response(freq, 1234.0, 2.8)) == pytest.approx(1234.0, rel=1e-3)


def test_find_fn_raises_on_a_rising_crossing():
    freq = np.logspace(2, 4, 200)
    with pytest.raises(MeasureError, match="rises"):
        find_fn(freq, 1 / section_response(freq, 1000.0, 2.8) * np.exp(-1j * np.pi))


# file layout

def test_ngspice_wrdata_layout(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("\n".join([
        "rc wrdata layout",
        "vsig vin 0 dc 1.2 ac 1",
        "r1 vin out 1k",
        "c1 out 0 1u",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 10 10 10k",
        "wrdata ac.data v(vin) v(out)",
        ".endc",
        ".end",
        "",
    ]))
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True)
    freq, vectors = read_wrdata(tmp_path / "ac.data", "frequency", complex_values=True)
    assert sorted(vectors) == ["out", "vin"]
    assert len(freq) == 31
    expected = 1 / (1 + 2j * np.pi * freq * 1e3 * 1e-6)
    assert np.allclose(vectors["out"], expected, rtol=1e-6)
    assert np.allclose(vectors["vin"], 1.0)


def test_cases_are_up_to_date(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True)
    for made in sorted(tmp_path.iterdir()):
        assert made.read_text() == (CASES / made.name).read_text(), made.name
    assert (CASES / "nominal.data").read_text().splitlines()[0] == "# generated by tests/cases/make_cases.py"


# feedthrough far above fn

def test_feedthrough_above_the_band_is_ignored():
    # a small in-phase path turns the phase of the ratio back through -90
    # degrees near ten times fn, outside the band searched
    freq = np.logspace(np.log10(50), np.log10(20e3), 400)
    ratio = section_response(freq, 905.72, 2.8) + 1e-2
    with pytest.raises(MeasureError, match="2 crossings"):
        find_fn(freq, ratio)

    from hohtap.fit import search_band
    band = search_band(freq, 6)
    fn, q, _, _ = fit_section(freq[band], ratio[band])
    assert fn == pytest.approx(905.72, rel=0.01)
    assert q == pytest.approx(2.8, rel=0.03)


def test_band_must_be_covered():
    from hohtap.fit import search_band
    freq = np.logspace(np.log10(300), np.log10(20e3), 200)
    with pytest.raises(MeasureError, match="search band"):
        search_band(freq, 8)
