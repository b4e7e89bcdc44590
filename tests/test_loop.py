from pathlib import Path

import numpy as np
import pytest

from hohtap import loop
from hohtap.spice import MeasureError

ROOT = Path(__file__).parents[1]
EXTRACTED = ROOT / "tests" / "cases" / "bias_extracted.spice"


@pytest.fixture
def schematic():
    return loop.read_bias(ROOT / loop.SCHEMATIC)


def gated(lines, net):
    """Names of the MOS devices whose gate is on the net."""
    return sorted(line.split()[0] for line in lines if loop.transistor(line) and line.split()[2] == net)


def without(path, tmp_path, names):
    kept = [line for line in Path(path).read_text().split("\n") if not line.split() or line.split()[0] not in names]
    out = tmp_path / "netlist.spice"
    out.write_text("\n".join(kept))
    return out


# the break on the schematic

def test_schematic_line8(schematic):
    ports, body = schematic
    copy, extra = loop.break_loop(ports, body, "line8", body)
    assert extra == ["gate8"]
    assert copy[0] == f".subckt hohtap_bias_line8 {' '.join(ports)} gate8"
    assert copy[-1] == ".ends hohtap_bias_line8"
    ends = [f"xend8_{k}" for k in range(1, 7)] + [f"xend8_cascode_{k}" for k in range(1, 7)]
    assert gated(copy, "gate8") == sorted([*ends, "xcopy", "xcopy_cascode"])
    assert gated(copy, "vtau8") == ["xzero1"]
    assert len(copy) == len(body) + 2


def test_schematic_line1(schematic):
    ports, body = schematic
    copy, extra = loop.break_loop(ports, body, "line1", body)
    assert extra == ["sense1", "gate1"]
    assert gated(copy, "gate1") == ["xfollow1"]
    assert gated(copy, "sense1") == []
    assert [line for line in copy if line.startswith("xfollow1 ")] == [
        "xfollow1 vdd gate1 vtau1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58"]


def test_comments_are_dropped(schematic):
    _, body = schematic
    assert not any("$" in line or line.startswith("*") for line in body)


# the break on an extraction

def test_extracted_line8(schematic):
    ports, body = loop.read_bias(EXTRACTED)
    assert ports == schematic[0]
    copy, _ = loop.break_loop(ports, body, "line8", schematic[1])
    assert gated(copy, "gate8") == sorted(f"x{k}" for k in range(14))
    assert gated(copy, "vtau8") == ["x15"]
    assert "x10 ibias gate8 drain8 vss sky130_fd_pr__nfet_05v0_nvt ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=12" in copy
    assert "c0 vtau8 sense1 1.44622e-15" in copy


def test_extracted_line1(schematic):
    ports, body = loop.read_bias(EXTRACTED)
    copy, extra = loop.break_loop(ports, body, "line1", schematic[1])
    assert extra == ["sense1", "gate1"]
    assert gated(copy, "gate1") == ["x14"]
    assert gated(copy, "vtau1") == ["x17", "x18"]


@pytest.mark.parametrize("dropped, loop_name, message", [
    (["X12"], "line8", "0 devices gated by vtau8 between copy and vss, the schematic has 1"),
    (["X3"], "line8", "5 devices gated by vtau8 between drain8 and vss, the schematic has 6"),
    (["X7", "X9"], "line8", "4 devices gated by vtau8 between ibias and drain8, the schematic has 6"),
    (["X14"], "line1", "0 devices gated by sense1 between vdd and vtau1, the schematic has 1"),
])
def test_a_missing_device_fails(schematic, tmp_path, dropped, loop_name, message):
    ports, body = loop.read_bias(without(EXTRACTED, tmp_path, dropped))
    with pytest.raises(MeasureError, match=message):
        loop.break_loop(ports, body, loop_name, schematic[1])


def test_an_extra_device_fails(schematic):
    ports, body = loop.read_bias(EXTRACTED)
    body.append("x99 drain8 vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.66 l=10")
    with pytest.raises(MeasureError, match="7 devices gated by vtau8 between drain8 and vss"):
        loop.break_loop(ports, body, "line8", schematic[1])


def test_a_netlist_without_the_block_fails(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt hohtap_qmode qmode vtau qhigh qlow vdd vss\n.ends hohtap_qmode\n")
    with pytest.raises(MeasureError, match="0 subcircuits hohtap_bias"):
        loop.read_bias(netlist)


# the deck

def test_deck_wires_each_copy(monkeypatch, tmp_path, schematic):
    monkeypatch.chdir(ROOT)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    lines, nodes = loop.deck_lines(header, EXTRACTED, schematic[1], loop.section_loads())
    assert nodes == {"follower": ("follower_out", "follower_inn"), "line1": ("line1_drive", "line1_gate"),
                     "line8": ("line8_vtau8", "line8_gate")}
    taps = " ".join(f"line8_vtau{k}" for k in range(1, 9))
    assert f"xline8 line8_ibias {taps} line8_vdd 0 line8_gate hohtap_bias_line8" in lines
    taps = " ".join(f"line1_vtau{k}" for k in range(1, 9))
    assert f"xline1 line1_ibias {taps} line1_vdd 0 line1_drive line1_gate hohtap_bias_line1" in lines
    assert "vline8_inject line8_gate line8_vtau8 dc 0 ac 1" in lines
    assert "iline1_inject 0 line1_gate dc 0 ac 0" in lines
    assert sum(line.startswith("xline8_cascode8_") for line in lines) == 15


# the margin

def two_poles(freq, gain=1e4, first=1.0, second=1e4):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def test_margin_of_two_poles():
    freq = 10e-3 * 10 ** (np.arange(0, 451) / 50)
    unity, margin, gain = loop.phase_margin(freq, two_poles(freq))
    # |T| = 1 where f^4 + f^2 (1 + 1e8) = 1e16 - 1
    exact = np.sqrt((-(1 + 1e8) + np.sqrt((1 + 1e8) ** 2 + 4 * (1e16 - 1))) / 2)
    assert unity == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(exact) + np.arctan(exact / 1e4)), abs=0.05)
    assert gain == pytest.approx(1e4, rel=1e-3)


def test_positive_feedback_fails():
    freq = 10e-3 * 10 ** (np.arange(0, 451) / 50)
    with pytest.raises(MeasureError, match="not negative feedback"):
        loop.phase_margin(freq, -two_poles(freq))


def test_a_loop_below_unity_fails():
    freq = 10e-3 * 10 ** (np.arange(0, 451) / 50)
    with pytest.raises(MeasureError, match="never falls through 1"):
        loop.phase_margin(freq, two_poles(freq, gain=0.5))
