import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLACKBOX = ROOT / "verilog" / "hohtap_cascade.v"
TESTBENCH = ROOT / "xschem" / "hohtap_cascade_tb.sch"
RCFILE = ROOT / "xschem" / "xschemrc"
SUBCIRCUIT = ROOT / "cells" / "hohtap_cascade.spice"
POWER_PINS = ("vdd", "vss")


def spice_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_ports():
    for line in spice_lines(SUBCIRCUIT.read_text()):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "hohtap_cascade":
            return words[2:]
    pytest.fail(f"no .subckt hohtap_cascade in {SUBCIRCUIT}")


def direction(port):
    if port in POWER_PINS:
        return "inout"
    if port in ("vin", "qmode", "ibias"):
        return "input"
    return "output"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, cwd, env=None, timeout=120):
    try:
        result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command[0]} did not finish in {timeout} s")
    if result.returncode != 0:
        pytest.fail(f"{' '.join(map(str, command))} exited {result.returncode}\n{result.stdout}\n{result.stderr}")
    return result


def host_module(power_pins):
    ports = subcircuit_ports()
    connected = [port for port in ports if power_pins or port not in POWER_PINS]
    connections = ",\n".join(f"        .{port}({port})" for port in connected)
    return (f"`default_nettype none\nmodule hohtap_host;\n    wire {', '.join(ports)};\n"
            f"    hohtap_cascade macro (\n{connections}\n    );\nendmodule\n")


@pytest.fixture(scope="module")
def home(tmp_path_factory):
    # xschem exits 1 without a netlist when HOME has no .xschem folder
    folder = tmp_path_factory.mktemp("home")
    (folder / ".xschem").mkdir()
    return folder


@pytest.fixture(scope="module")
def netlist(tmp_path_factory, home):
    xschem = tool("xschem")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    folder = tmp_path_factory.mktemp("netlist")
    env = dict(os.environ, HOME=str(home))

    # runs started within one second clash over the undo files on disk
    run([xschem, "-n", "-s", "-q", "-x", "--rcfile", RCFILE, "--tcl", "set undo_type memory",
         "-o", folder, TESTBENCH], cwd=folder, env=env)

    deck = folder / "hohtap_cascade_tb.spice"
    if not deck.is_file():
        pytest.fail(f"xschem wrote no {deck.name}")
    return deck


@pytest.fixture(scope="module")
def simulation(netlist, home):
    ngspice = tool("ngspice")
    env = dict(os.environ, HOME=str(home))
    result = run([ngspice, "-b", netlist.name], cwd=netlist.parent, env=env, timeout=300)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def read(values, name):
    if name not in values:
        pytest.fail(f"ngspice printed no {name}")
    return values[name]


# verilog blackbox

@pytest.mark.parametrize("power_pins", [False, True], ids=["signals", "power_pins"])
def test_blackbox_compiles_in_a_host(tmp_path, power_pins):
    iverilog = tool("iverilog")
    host = tmp_path / "hohtap_host.v"
    host.write_text(host_module(power_pins))
    defines = ["-DUSE_POWER_PINS"] if power_pins else []
    run([iverilog, *defines, "-o", tmp_path / "host.vvp", BLACKBOX, host], cwd=tmp_path)


def test_power_pins_are_absent_without_the_define(tmp_path):
    iverilog = tool("iverilog")
    host = tmp_path / "hohtap_host.v"
    host.write_text(host_module(power_pins=True))
    result = subprocess.run([iverilog, "-o", tmp_path / "host.vvp", BLACKBOX, host],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "vdd" in result.stdout + result.stderr


@pytest.mark.parametrize("power_pins", [False, True], ids=["signals", "power_pins"])
def test_blackbox_ports_in_yosys(tmp_path, power_pins):
    yosys = tool("yosys")
    host = tmp_path / "hohtap_host.v"
    host.write_text(host_module(power_pins))
    design = tmp_path / "host.json"
    define = "-DUSE_POWER_PINS " if power_pins else ""
    script = (f"read_verilog {define}{BLACKBOX}; read_verilog {define}{host}; "
              f"hierarchy -check -top hohtap_host; write_json {design}")
    run([yosys, "-q", "-p", script], cwd=tmp_path)

    module = json.loads(design.read_text())["modules"]["hohtap_cascade"]
    expected = [port for port in subcircuit_ports() if power_pins or port not in POWER_PINS]
    assert int(module["attributes"].get("blackbox", "0"), 2) == 1
    assert list(module["ports"]) == expected
    assert {port: module["ports"][port]["direction"] for port in expected} == \
        {port: direction(port) for port in expected}
    assert all(len(module["ports"][port]["bits"]) == 1 for port in expected)


# xschem symbol and testbench

def test_instance_lists_the_subcircuit_ports_in_order(netlist):
    lines = spice_lines(netlist.read_text())
    instances = [line.split() for line in lines if line.split()[-1:] == ["hohtap_cascade"]
                 and line[:1].lower() == "x"]
    assert len(instances) == 1
    assert instances[0][1:-1] == subcircuit_ports()

    # a subcircuit written by xschem would shadow the one included from cells/
    assert not any(line.lower().startswith(".subckt hohtap_cascade") for line in lines)


def test_pins_at_tt(simulation):
    values = simulation

    # reference pin held under vdd, with the host's current flowing into it
    assert 0.7 <= read(values, "ibias_drop") <= 1.2
    assert read(values, "ibias_current") > 4.5e-9

    for tap in range(1, 9):
        assert read(values, f"v(vtap{tap})") == pytest.approx(1.14, abs=0.03)
        assert 1e-12 < read(values, f"i(vamp{tap})") < 1e-8

    # vin reaches tap 1 first and tap 8 last
    assert read(values, "tap1_4k") > 1
    assert read(values, "tap8_4k") < 1e-3 * read(values, "tap1_4k")
    assert read(values, "tap8_500") > read(values, "tap1_500")
