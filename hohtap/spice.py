import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .linear import SECTIONS

CASCADE = Path("cells/hohtap_cascade.spice")


class MeasureError(Exception):
    pass


# reading wrdata files

def _vector_name(token):
    match = re.fullmatch(r"v\((.+)\)", token.strip().lower())
    return match.group(1) if match else token.strip().lower()


def read_wrdata(path, scale, complex_values):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames.

    ngspice 45 writes a header of vector names, then one row per point: the
    scale once, then each vector as one column, or as two columns (real and
    imaginary part, both headed by the vector's name) when it is complex.
    Lines starting with '#' are accepted above the header only. Returns the
    scale and a dict of vectors keyed by node name, without v( ).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = text.split("\n")
    while lines and not lines[-1].strip():
        lines.pop()
    start = 0
    while start < len(lines) and lines[start].lstrip().startswith("#"):
        start += 1
    if start == len(lines):
        raise MeasureError(f"{path}: no header line")

    header = lines[start].split()
    if not header or header[0].lower() != scale:
        raise MeasureError(f"{path}: header must start with '{scale}', found {lines[start].strip()[:40]!r}")
    names = header[1:]
    if scale in (name.lower() for name in names):
        raise MeasureError(f"{path}: '{scale}' appears more than once in the header (wr_singlescale not set?)")
    if not names:
        raise MeasureError(f"{path}: no vectors in the header")

    if complex_values:
        if len(names) % 2:
            raise MeasureError(f"{path}: complex vectors need two columns each, header has {len(names)}")
        pairs = [(names[i], names[i + 1]) for i in range(0, len(names), 2)]
        for real, imaginary in pairs:
            if real != imaginary:
                raise MeasureError(f"{path}: columns '{real}' and '{imaginary}' are not one complex vector")
        keys = [_vector_name(real) for real, _ in pairs]
    else:
        keys = [_vector_name(name) for name in names]
    if len(set(keys)) != len(keys):
        raise MeasureError(f"{path}: a vector appears twice in the header")

    rows = []
    for number, line in enumerate(lines[start + 1:], start=start + 2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    data = np.array(rows)
    axis = data[:, 0]
    if np.any(np.diff(axis) <= 0):
        bad = int(np.argmax(np.diff(axis) <= 0)) + start + 3
        raise MeasureError(f"{path}:{bad}: {scale} does not increase")

    vectors = {}
    for index, key in enumerate(keys):
        if complex_values:
            vectors[key] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        else:
            vectors[key] = data[:, 1 + index]
    return axis, vectors


def require(vectors, names, path):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"{path}: missing vector(s) {', '.join(missing)}")
    return [vectors[name] for name in names]


# running ngspice

_LOG_FAILURES = re.compile(
    r"^\s*(error|fatal)|error:|timestep too small|simulation\(s\) aborted|singular matrix"
    r"|could not find a valid modelname|unknown (subckt|model)",
    re.IGNORECASE,
)


def log_failures(text):
    return [line.strip() for line in text.splitlines() if _LOG_FAILURES.search(line)]


def run_ngspice(deck, log, outputs=()):
    """Run a deck in batch mode in its own folder and check that it worked.

    ngspice often exits with 0 after a failed analysis in a control block, so
    the log is searched for error lines and every expected output file must
    be there afterwards. Stale outputs are removed first.
    """
    deck, log = Path(deck), Path(log)
    folder = deck.parent
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    with open(log, "w") as handle:
        try:
            status = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
            ).returncode
        except FileNotFoundError:
            raise MeasureError("ngspice is not on the PATH") from None

    failures = log_failures(log.read_text(errors="replace"))
    if status != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {status}, see {log}")
    if failures:
        raise MeasureError(f"{deck.name}: {failures[0]} (see {log})")
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasureError(f"{deck.name}: ngspice wrote no {name}, see {log}")


def run_control(folder, name, title, lines, control, outputs):
    """Run a deck of the given source lines and control lines in its own folder."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([
        title,
        *lines,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        *control,
        ".endc",
        ".end",
        "",
    ]))
    run_ngspice(deck, Path(folder) / f"{name}.log", outputs=outputs)


def run_analysis(folder, name, title, lines, analysis, vectors, scale, complex_values, pre=()):
    """Run one analysis of the given source lines, write the vectors with wrdata, and read them back.

    pre holds control lines that must come before the analysis, such as pre_osdi.
    """
    control = [*pre, "save " + " ".join(vectors), analysis, f"wrdata {name}.data " + " ".join(vectors)]
    run_control(folder, name, title, lines, control, [f"{name}.data"])
    return read_wrdata(Path(folder) / f"{name}.data", scale, complex_values=complex_values)


def run_transient(folder, name, title, lines, vectors, step, stop, pre=()):
    """Run a transient of the given source lines and return time and the vectors, keyed as read_wrdata keys them."""
    # klu takes a fifth off a burst's run and leaves its figures as they were to six digits
    analysis = f"tran {number(step)} {number(stop)} 0 {number(step)}"
    time, found = run_analysis(folder, name, title, [*lines, ".options klu"], analysis, vectors, "time",
                               complex_values=False, pre=pre)
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{name}.data stops at {time[-1]:.6g} s, before {stop:.6g} s")
    return time, found


def pwl_lines(name, node, time, values, digits=7):
    """A PWL voltage source from node to ground, eight points to a continuation line."""
    pairs = [f"{number(moment)} {value:.{digits}e}" for moment, value in zip(time, values)]
    lines = [f"{name} {node} 0 pwl("]
    lines += ["+ " + " ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
    return lines + ["+ )"]


# bench environment and decks

def environment(*names):
    values = []
    for name in names:
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"environment variable {name} is not set")
        values.append(value)
    return values


def deck_includes(header, netlist, root=".", q35=False):
    """The include lines of a command bench's decks, then the interface settings that each deck owns.

    The section comes from the netlist, which holds its extraction once it is drawn.
    """
    root = Path(root).resolve()
    files = [
        Path(header),
        Path(netlist),
        CASCADE,
        Path("benches/fixture.sp"),
    ]
    lines = []
    for file in files:
        file = file if file.is_absolute() else root / file
        if not file.is_file():
            raise MeasureError(f"include file {file} is missing")
        lines.append(f'.include "{file}"')

    lines += [".param vdd0={vdd}"]
    settings = {**q_settings(q35), **ground_settings()}
    lines += [f".param {name}={number(value)}" for name, value in settings.items()]
    return lines


def row_settings(defaults):
    """Each named setting from SIGNOFF_<NAME>, which a row's 'at' gives a command bench, else its default."""
    settings = {}
    for name, default in defaults.items():
        text = os.environ.get(f"SIGNOFF_{name.upper()}")
        if text is None:
            settings[name] = default
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"SIGNOFF_{name.upper()} {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"SIGNOFF_{name.upper()} {text!r} is not finite")
        settings[name] = value
    return settings


def q_settings(q35=False):
    """The host's q-mode level (a fraction of vdd) and whether the pin is left open.

    The level is 1 for the Q 3.5 benches and 0 otherwise, unless a row sets it.
    """
    return row_settings({"qlevel": 1.0 if q35 else 0.0, "qopen": 0.0})


def ground_settings():
    """The host ground's offset and ripple."""
    return row_settings({"ground_dc": 0.0, "ground_ripple": 0.0})


def number(value):
    return f"{value:.9g}"


def section_cells(cascade=CASCADE):
    """The drawn variant at each cascade position, read from the cascade's netlist."""
    found = dict(re.findall(r"^xs(\d+)\s[^\n]*?\s(hohtap_section\w*)[ \t]*$", Path(cascade).read_text(),
                            flags=re.MULTILINE))
    cells = [found.get(str(k)) for k in range(1, SECTIONS + 1)]
    if None in cells:
        raise MeasureError(f"{cascade}: no section instance xs{cells.index(None) + 1}")
    return cells


def post_input(program, argv, name):
    """The file that a post script reads: its one argument, else NAME in $SIGNOFF_DIR; None once it has said why not."""
    if len(argv) > 1:
        print(f"usage: python3 -m hohtap.{program} [{name}]", file=sys.stderr)
        return None
    if argv:
        return argv[0]
    if os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], name)
    print(f"{program}: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
    return None


def print_figures(program, compute):
    """Print the "name = value" lines that compute() returns, or its error, and give the exit status."""
    try:
        lines = compute()
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {number(value)}")
    return 0
