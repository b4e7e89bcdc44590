import numpy as np
import pytest

from hohtap.burst import (SAMPLES_PER_CYCLE, amplifier_separator, burst, burst_end, burst_stop, envelope, headroom,
                          headroom_figures, headroom_nodes, thermal_voltage,
                          ripple, source_line, tap_ripples)
from hohtap.linear import nominal_fns, simulate
from hohtap.spice import MeasureError, q_settings


def grid(f, cycles):
    return np.arange(int(round(cycles * SAMPLES_PER_CYCLE)) + 1) / (SAMPLES_PER_CYCLE * f)


def cascade_ripple(f, q, source, end):
    time = grid(f, end * f + 25)
    taps = simulate(nominal_fns(), q, 1.0, time[1], source(time))
    return ripple(time, taps, end, f)


def shaped(f, q=2.8):
    return cascade_ripple(f, q, lambda time: burst(time, f), burst_end(f))


def hard_gated(f, q=2.8):
    def source(time):
        return np.where(time <= 20 / f, 0.15 * np.sin(2 * np.pi * f * time), 0.0)
    return cascade_ripple(f, q, source, 20 / f)


# burst shape

def test_envelope_timing():
    f = 500.0
    cycles = np.array([-1, 0, 1.5, 3, 13, 23, 24.5, 26, 30])
    assert envelope(cycles / f, f) == pytest.approx([0, 0, 0.5, 1, 1, 1, 0.5, 0, 0], abs=1e-12)
    assert burst_end(f) == pytest.approx(0.046)
    assert burst_stop(f) == pytest.approx(0.096)


def test_full_cycles_are_300_mvpp():
    f = 4000.0
    time = grid(f, 26)
    signal = burst(time, f)
    full = (time >= 3 / f) & (time <= 23 / f)
    assert signal[full].max() - signal[full].min() == pytest.approx(0.3, rel=1e-3)
    assert signal[0] == 0 and signal[-1] == pytest.approx(0, abs=1e-12)
    # the ramp down mirrors the ramp up
    assert burst(26 / f - time, f) == pytest.approx(-signal, abs=1e-12)


def evaluate_source(line, time):
    expression = line.split(" v = ", 1)[1]
    names = {"time": time, "pi": np.pi, "min": np.minimum, "max": np.maximum, "cos": np.cos, "sin": np.sin}
    return eval(expression, {"__builtins__": {}}, names)


def test_source_is_the_burst():
    f = 3861.46
    line = source_line(f)
    assert line.startswith("bburst vburst 0 v = ")
    time = np.linspace(-1 / f, 30 / f, 5001)
    assert evaluate_source(line, time) == pytest.approx(burst(time, f), abs=1e-9)


def test_source_follows_its_frequency():
    time = np.linspace(0, 30 / 500.0, 3001)
    assert evaluate_source(source_line(500.0), time) == pytest.approx(burst(time, 500.0), abs=1e-9)
    assert evaluate_source(source_line(1000.0), time) != pytest.approx(burst(time, 500.0), abs=1e-3)


# ideal linear cascade

def test_shaped_burst_at_section_1_passes():
    value = shaped(4000.0)
    assert value < 1e-3
    assert value == pytest.approx(0.17e-3, rel=0.1)


def test_shaped_burst_at_section_8_passes():
    assert shaped(500.0) < 0.01e-3


def test_shaped_burst_at_q_3_5_passes():
    assert shaped(4000.0, q=3.5) == pytest.approx(0.28e-3, rel=0.1)


def test_hard_gated_burst_fails():
    value = hard_gated(4000.0)
    assert value > 1e-3
    assert value == pytest.approx(5.1e-3, rel=0.1)


# window and worst tap

def quiet_taps(f, count=8):
    time = grid(f, 48)
    taps = np.full((count, len(time)), 1.2)
    return time, taps


def test_limit_cycle_fails():
    f = 500.0
    time, taps = quiet_taps(f)
    taps[4] += 1e-3 * np.sin(2 * np.pi * 3.1 * f * time)
    assert ripple(time, taps, burst_end(f), f) == pytest.approx(2e-3, rel=0.01)


@pytest.mark.parametrize("first, second", [(1.5e-3, 2.0e-3), (2.0e-3, 1.5e-3)])
def test_worst_tap_is_picked(first, second):
    f = 1000.0
    time, taps = quiet_taps(f)
    taps[1] += first / 2 * np.sin(2 * np.pi * f * time)
    taps[6] += second / 2 * np.sin(2 * np.pi * f * time)
    ripples = tap_ripples(time, taps, burst_end(f), f)
    assert ripples[[1, 6]] == pytest.approx([first, second], rel=0.01)
    assert ripple(time, taps, burst_end(f), f) == pytest.approx(max(first, second), rel=0.01)


@pytest.mark.parametrize("cycles, counted", [(19.8, False), (20.2, True), (24.8, True), (25.2, False)])
def test_window_edges(cycles, counted):
    f = 500.0
    time, taps = quiet_taps(f)
    time = np.append(time, time[-1] + np.arange(1, 65) / (SAMPLES_PER_CYCLE * f))
    taps = np.hstack([taps, np.full((8, 64), 1.2)])
    at = np.argmin(np.abs(time - burst_end(f) - cycles / f))
    taps[3, at] += 5e-3
    expected = 5e-3 if counted else 0.0
    assert ripple(time, taps, burst_end(f), f) == pytest.approx(expected, abs=1e-9)


def test_short_record_fails():
    f = 500.0
    time, taps = quiet_taps(f)
    keep = time <= burst_end(f) + 24 / f
    with pytest.raises(MeasureError, match="does not cover"):
        ripple(time[keep], taps[:, keep], burst_end(f), f)


def test_sparse_record_fails():
    f = 500.0
    time, taps = quiet_taps(f)
    with pytest.raises(MeasureError, match="samples in the ripple window"):
        ripple(time[::16], taps[:, ::16], burst_end(f), f)


def test_non_finite_tap_fails():
    f = 500.0
    time, taps = quiet_taps(f)
    taps[2, 10] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        ripple(time, taps, burst_end(f), f)


def test_section_from_the_environment():
    from hohtap.burst import parse_section
    assert parse_section("8") == 8
    assert parse_section("3.0") == 3
    for bad in ["0", "9", "2.5", "two", ""]:
        with pytest.raises(MeasureError):
            parse_section(bad)


# headroom of the cascodes, bias devices and equalisers

def swinging(drain, source, swing=0.1, count=640):
    phase = np.linspace(0, 4 * np.pi, count)
    return drain + swing * np.sin(phase), source + 0.2 * swing * np.sin(phase)


def test_headroom_known_answer():
    drain, source = swinging(0.25, 0.1)
    vectors = {"tail": drain, "bias": source, "vss": np.zeros_like(drain)}
    smallest = headroom(vectors, [("cascode", "tail", "bias"), ("unit", "bias", "vss")])
    assert smallest["cascode"] == pytest.approx(0.07, abs=1e-4)
    assert smallest["unit"] == pytest.approx(0.08, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.12, 0.05), (0.05, 0.12)])
def test_headroom_worst_is_picked(first, second):
    one, two = swinging(first + 0.1, 0.0), swinging(second + 0.1, 0.0)
    vectors = {"d1": one[0], "s1": one[1], "d2": two[0], "s2": two[1]}
    figures, worst = headroom_figures(vectors, [("one", "d1", "s1"), ("two", "d2", "s2")], 27)
    figures = dict(figures)
    assert figures["vds_one_mv"] == pytest.approx(1e3 * (first + 0.02), abs=0.1)
    assert figures["vds_two_mv"] == pytest.approx(1e3 * (second + 0.02), abs=0.1)
    assert figures["headroom_mv"] == pytest.approx(1e3 * (min(first, second) + 0.02), abs=0.1)
    assert worst == ("one" if first < second else "two")


@pytest.mark.parametrize("celsius, four", [(0, 94.15), (70, 118.28), (27, 103.46)])
def test_headroom_in_thermal_voltages(celsius, four):
    assert 4e3 * thermal_voltage(celsius) == pytest.approx(four, abs=0.02)
    drain, source = swinging(0.25, 0.1)
    figures, _ = headroom_figures({"tail": drain, "bias": source}, [("cascode", "tail", "bias")], celsius)
    assert dict(figures)["headroom_ut"] == pytest.approx(4 * 70 / four, rel=1e-3)


@pytest.mark.parametrize("celsius", ["", "warm", "-300", "nan"])
def test_headroom_bad_temperature_fails(celsius):
    with pytest.raises(MeasureError):
        thermal_voltage(celsius)


def test_headroom_missing_vector_fails():
    drain, source = swinging(0.25, 0.1)
    with pytest.raises(MeasureError, match="missing vector.*bias"):
        headroom({"tail": drain}, [("cascode", "tail", "bias")])


def test_headroom_non_finite_fails():
    drain, source = swinging(0.25, 0.1)
    drain[7] = np.inf
    with pytest.raises(MeasureError, match="not finite"):
        headroom({"tail": drain, "bias": source}, [("cascode", "tail", "bias")])


def test_headroom_nodes_of_a_section():
    devices = {name: (drain, source) for name, drain, source in headroom_nodes(2)}
    assert len(devices) == 14
    assert devices["xcas1_s2"] == ("xdut.xs2.tail1", "xdut.xs2.bias1")
    assert devices["biasq_s2"] == ("xdut.xs2.biasq", "vss")
    assert devices["xa1_xep_s2"] == ("xdut.xs2.m1", "xdut.xs2.d1p")
    assert devices["xa2_xmp_s2"] == ("xdut.xs2.d2p", "xdut.xs2.xa2.srcp")
    assert devices["xa1_xmn_s2"] == ("xdut.xs2.d1n", "xdut.xs2.xa1.srcn")
    assert devices["xa3_xmp_s2"] == ("xdut.xs2.d1p", "xdut.xs2.tailq")
    assert not any("xen" in name for name in devices)


def test_headroom_nodes_of_an_extraction():
    devices = {name: (drain, source) for name, drain, source in headroom_nodes(3, "_")}
    assert devices["xa2_xmn_s3"] == ("xdut.xs3.d2n", "xdut.xs3.xa2_srcn")
    assert devices["xcas2_s3"] == ("xdut.xs3.tail2", "xdut.xs3.bias2")


def test_amplifier_separator(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt hohtap_section vin vout\nX0 tail1 xa1_srcp xa1_srcp vss sky130_fd_pr__nfet_01v8_lvt\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt hohtap_ota_wide inp inn out\n.ends\n.subckt hohtap_section vin vout\n.ends\n")
    neither = tmp_path / "neither.spice"
    neither.write_text(".subckt hohtap_bias ibias\n.ends\n")
    assert amplifier_separator(extracted) == "_"
    assert amplifier_separator(schematic) == "."
    with pytest.raises(MeasureError):
        amplifier_separator(neither)
    with pytest.raises(MeasureError):
        amplifier_separator(tmp_path / "missing.spice")


# the q-mode pin from a row

def test_q_settings(monkeypatch):
    monkeypatch.delenv("SIGNOFF_QLEVEL", raising=False)
    monkeypatch.delenv("SIGNOFF_QOPEN", raising=False)
    assert q_settings() == {"qlevel": 0.0, "qopen": 0.0}
    assert q_settings(q35=True)["qlevel"] == 1.0
    monkeypatch.setenv("SIGNOFF_QLEVEL", "0.7")
    monkeypatch.setenv("SIGNOFF_QOPEN", "1")
    assert q_settings() == {"qlevel": 0.7, "qopen": 1.0}
    for bad in ["high", "inf", ""]:
        monkeypatch.setenv("SIGNOFF_QLEVEL", bad)
        with pytest.raises(MeasureError):
            q_settings()
