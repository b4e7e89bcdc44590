import re
import sys
from pathlib import Path

import numpy as np

from .linear import SECTIONS
from .spice import (CASCADE, MeasureError, environment, number, print_figures, read_wrdata, require, run_control,
                    section_cells)

BIAS = "hohtap_bias"
SCHEMATIC = Path("cells/hohtap_bias.spice")
AMPLIFIER = Path("cells/hohtap_ota_wide.spice")
SWEEP = "ac dec 50 10m 10meg"
CASCODE = "sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78"
TAU_UNIT = "sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2"
FOLLOWER_VCM = 1.14
FOLLOWER_TAU = 6.37e-9
TAIL_UNITS = 6

# each line-end loop opens at the gates that sense its line end: the sensed net, the gate net of the broken
# copy, and the drain and source nets of each group of devices whose gates move to it
LINE_ENDS = {
    "line1": ("sense1", "gate1", [("vdd", "vtau1")]),
    "line8": ("vtau8", "gate8", [("drain8", "vss"), ("ibias", "drain8"), ("copy", "vss"), ("mirror", "copy")]),
}


# the bias block and its broken copies

def logical_lines(text):
    """Lines of a netlist in lower case, continuations joined, comments dropped."""
    lines = []
    for line in text.lower().split("\n"):
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_bias(netlist):
    """Ports and body lines of the bias block's subcircuit in a netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"{netlist}: cannot read ({error.strerror})") from None

    found = []
    ports = body = None
    for line in logical_lines(text):
        fields = line.split()
        if body is None:
            if fields[0] == ".subckt" and fields[1:2] == [BIAS]:
                ports, body = fields[2:], []
        elif fields[0] == ".ends":
            found.append((ports, body))
            body = None
        elif fields[0] == ".subckt":
            raise MeasureError(f"{netlist}: a subcircuit inside {BIAS}")
        else:
            body.append(line)
    if body is not None:
        raise MeasureError(f"{netlist}: {BIAS} has no .ends")
    if len(found) != 1:
        raise MeasureError(f"{netlist}: {len(found)} subcircuits {BIAS}, one expected")
    return found[0]


def transistor(line):
    """Drain, gate, source and multiplicity of a kit MOS instance, else None."""
    fields = line.split()
    if not fields[0].startswith("x") or len(fields) < 6 or not re.fullmatch(r"sky130_fd_pr__[np]fet\w*", fields[5]):
        return None
    multiplicity = 1
    for field in fields[6:]:
        name, _, value = field.partition("=")
        if name == "m":
            try:
                multiplicity = int(float(value))
            except ValueError:
                raise MeasureError(f"{fields[0]}: m={value} is not a count") from None
    return fields[1], fields[2], fields[3], multiplicity


def sensing(body, sensed, terminals):
    """Line indices and device count of each drain and source pair among the devices gated by the sensed net."""
    groups = {pair: ([], 0) for pair in terminals}
    for index, line in enumerate(body):
        device = transistor(line)
        if device is None or device[1] != sensed:
            continue
        drain, _, source, multiplicity = device
        for pair in terminals:
            if {drain, source} == set(pair):
                lines, count = groups[pair]
                groups[pair] = (lines + [index], count + multiplicity)
    return groups


def break_loop(ports, body, loop, reference):
    """The bias block with one line-end loop opened, as a subcircuit named after the loop.

    The sensed net and the new gate net become the last ports. Every group of
    devices must hold as many devices as the same group of the reference
    (the schematic), whatever the devices are named.
    """
    sensed, gate, terminals = LINE_ENDS[loop]
    groups = sensing(body, sensed, terminals)
    expected = sensing(reference, sensed, terminals)
    for pair in terminals:
        count, wanted = groups[pair][1], expected[pair][1]
        if wanted == 0:
            raise MeasureError(f"{loop}: the schematic has no device gated by {sensed} between {' and '.join(pair)}")
        if count != wanted:
            raise MeasureError(f"{loop}: {count} devices gated by {sensed} between {' and '.join(pair)},"
                               f" the schematic has {wanted}")
    if gate in ports or any(gate in line.split() for line in body):
        raise MeasureError(f"{loop}: the block already has a net {gate}")

    moved = {index for pair in terminals for index in groups[pair][0]}
    lines = []
    for index, line in enumerate(body):
        fields = line.split()
        if index in moved:
            fields[2] = gate
        lines.append(" ".join(fields))
    extra = [net for net in (sensed, gate) if net not in ports]
    return [f".subckt {BIAS}_{loop} {' '.join(ports + extra)}", *lines, f".ends {BIAS}_{loop}"], extra


# fixtures

def section_loads(cascade=CASCADE):
    """Each position's load on its line end: the bias group's gate area as one l = 10 device, and its cascode count."""
    loads = []
    for cell in section_cells(cascade):
        path = Path("cells") / f"{cell}.spice"
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
        units = re.findall(r"^x\S+ \S+ vtau \S+ vss sky130_fd_pr__nfet_01v8_lvt w=(\S+) l=(\S+) ", text,
                           flags=re.MULTILINE)
        natives = re.findall(r"^x\S+ \S+ vtau \S+ vss sky130_fd_pr__nfet_05v0_nvt ", text, flags=re.MULTILINE)
        if not units or not natives:
            raise MeasureError(f"{path}: no bias group on vtau")
        loads.append((round(sum(float(w) * float(l) / 10 for w, l in units), 2), len(natives)))
    return loads


def line_end(loop, ports, extra, loads):
    """A broken copy on the host's reference, each tap loaded as its section loads it, and the injection.

    Returns the lines and the loop's driven and gate nodes.
    """
    sensed = LINE_ENDS[loop][0]
    nets = {"ibias": f"{loop}_ibias", "vdd": f"{loop}_vdd", "vss": "0", LINE_ENDS[loop][1]: f"{loop}_gate"}
    nets.update({f"vtau{k}": f"{loop}_vtau{k}" for k in range(1, SECTIONS + 1)})
    if sensed in extra:
        nets[sensed] = f"{loop}_drive"
    unknown = [port for port in ports + extra if port not in nets]
    if unknown:
        raise MeasureError(f"{BIAS} has unknown ports {' '.join(unknown)}")

    # the host's compliance, as in the interface fixture
    lines = [f"b{loop}_ref {loop}_vdd {loop}_ibias i = 5n * (temper + 273.15) / 300.15"
             f" * (1 - exp(-max(v({loop}_vdd, {loop}_ibias) - 0.2, 0) / 25m))",
             f"v{loop}_supply {loop}_vdd 0 {{vdd}}",
             f"x{loop} {' '.join(nets[port] for port in ports + extra)} {BIAS}_{loop}",
             f"v{loop}_drain {loop}_drain 0 0.5"]
    for k, (width, cascodes) in enumerate(loads, start=1):
        area, perimeter = number(round(0.29 * width, 2)), number(round(2 * width + 0.58, 2))
        lines.append(f"x{loop}_load{k} {loop}_group{k} {loop}_vtau{k} 0 0 sky130_fd_pr__nfet_01v8_lvt"
                     f" w={number(width)} l=10 ad={area} as={area} pd={perimeter} ps={perimeter}")
        lines += [f"x{loop}_cascode{k}_{j} {loop}_drain {loop}_vtau{k} {loop}_group{k} 0 {CASCODE}"
                  for j in range(1, cascodes + 1)]
    lines += [f"v{loop}_inject {loop}_gate {nets[sensed]} dc 0 ac 1", f"i{loop}_inject 0 {loop}_gate dc 0 ac 0"]
    return lines, (nets[sensed], f"{loop}_gate")


def follower():
    """The wide OTA as a unity follower at the tap-1 bias with A1's tail, loaded by the next section's input.

    The injection is in series with the gate side, and the dc path closes through the source. Returns
    the lines and the loop's driven and gate nodes.
    """
    lines = ["vfollower_supply follower_vdd 0 {vdd}",
             f"vfollower_in follower_inp 0 {number(FOLLOWER_VCM)}",
             f"ifollower_bias follower_vdd follower_vtau {number(FOLLOWER_TAU)}",
             f"xfollower_replica_cascode follower_vtau follower_vtau follower_replica 0 {CASCODE}",
             f"xfollower_replica follower_replica follower_vtau 0 0 {TAU_UNIT}"]
    stages = [("follower", "follower_inp", "follower_inn", "follower_out"),
              ("next", "follower_out", "next_out", "next_out")]
    for stage, inp, inn, out in stages:
        lines.append(f"x{stage}_ota {inp} {inn} {out} {stage}_mir {stage}_drainp {stage}_drainn {stage}_tail"
                     f" follower_vdd 0 hohtap_ota_wide")
        lines += [f"x{stage}_cascode{j} {stage}_tail follower_vtau {stage}_bias 0 {CASCODE}"
                  for j in range(1, TAIL_UNITS + 1)]
        lines += [f"x{stage}_tail{j} {stage}_bias follower_vtau 0 0 {TAU_UNIT}" for j in range(1, TAIL_UNITS + 1)]
        lines.append(f"x{stage}_cap {out} 0 sky130_fd_pr__cap_mim_m3_1 w=56.5 l=56.5")
    lines += ["vfollower_inject follower_inn follower_out dc 0 ac 1", "ifollower_inject 0 follower_inn dc 0 ac 0"]
    return lines, ("follower_out", "follower_inn")


# the run

def control(nodes):
    """Voltage injection, then current injection, and each return ratio combined from both (Middlebrook).

    Both runs are needed because at the line ends the gate side is not small against the driving node.
    """
    lines = [SWEEP]
    lines += [f"let {loop}_tv = -v({drive}) / v({gate})" for loop, (drive, gate) in nodes.items()]
    lines += [f"alter @v{loop}_inject[acmag]=0" for loop in nodes]
    lines += [f"alter @i{loop}_inject[acmag]=1" for loop in nodes]
    lines.append(SWEEP)
    lines += [f"let {loop}_ti = i(v{loop}_inject) / (1 - i(v{loop}_inject))" for loop in nodes]
    lines += [f"let {loop}_loop = (ac1.{loop}_tv * {loop}_ti - 1) / (ac1.{loop}_tv + {loop}_ti + 2)"
              for loop in nodes]
    lines.append("wrdata loop.data " + " ".join(f"{loop}_loop" for loop in nodes))
    return lines


def deck_lines(header, netlist, reference, loads):
    """The deck's source lines, and each loop's driven and gate nodes."""
    ports, body = read_bias(netlist)
    lines = [f'.include "{Path(header).resolve()}"', f'.include "{AMPLIFIER.resolve()}"']
    fixture, nodes = follower()
    lines += fixture
    nodes = {"follower": nodes}
    for loop in LINE_ENDS:
        copy, extra = break_loop(ports, body, loop, reference)
        fixture, nodes[loop] = line_end(loop, ports, extra, loads)
        lines += copy + fixture
    return lines, nodes


def phase_margin(freq, loop):
    """Unity-gain frequency, phase margin in degrees and low-frequency gain of a return ratio.

    The margin is read where the magnitude first falls through 1, both
    interpolated in frequency between the points around it.
    """
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"the return ratio's phase at {freq[0]:.3g} Hz is {phase[0]:.1f} deg, not negative feedback")
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise MeasureError(f"the loop gain never falls through 1 (from {magnitude[0]:.3g})")
    index = falls[0]
    share = (1 - magnitude[index]) / (magnitude[index + 1] - magnitude[index])
    unity = freq[index] + share * (freq[index + 1] - freq[index])
    cross = phase[index] + share * (phase[index + 1] - phase[index])
    return float(unity), float(180 + cross), float(magnitude[0])


def measure(folder, header, netlist, schematic=SCHEMATIC):
    _, reference = read_bias(schematic)
    lines, nodes = deck_lines(header, netlist, reference, section_loads())
    run_control(folder, "loop", "hohtap loop: phase margin of the negative-feedback loops", lines, control(nodes),
                ["loop.data"])
    freq, vectors = read_wrdata(Path(folder) / "loop.data", "frequency", complex_values=True)
    figures = []
    for loop, response in zip(nodes, require(vectors, [f"{loop}_loop" for loop in nodes], "loop.data")):
        try:
            unity, margin, gain = phase_margin(freq, response)
        except MeasureError as error:
            raise MeasureError(f"{loop}: {error}") from None
        figures += [("pm_deg", margin), (f"pm_{loop}_deg", margin), (f"unity_{loop}_hz", unity),
                    (f"gain_{loop}", gain)]
    return figures


def main():
    def compute():
        header, netlist, folder = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        Path(folder).mkdir(parents=True, exist_ok=True)
        return measure(folder, header, netlist)

    return print_figures("loop", compute)


if __name__ == "__main__":
    sys.exit(main())
