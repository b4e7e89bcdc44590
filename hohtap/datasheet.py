import argparse
import csv
import fnmatch
import functools
import hashlib
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

from .burst import RAMP_CYCLES, WINDOW_CYCLES, burst_end
from .fit import find_fn, fit_cascade
from .linear import SECTIONS
from .spice import MeasureError, read_wrdata, require

matplotlib.use("Agg")
import matplotlib.pyplot as plt

PROGRAM = "python3 -m hohtap.datasheet"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

GROUPS = [
    ("Large-signal stability", ["burst", "burst_samples", "burst_headroom"]),
    ("Tuning", ["fn_monotonic", "fn_first", "fn_last", "fn_first_ibias_limits", "fn_last_ibias_limits"]),
    ("Q", ["q_mean", "q_sigma_s*", "q_section_s*", "section_q"]),
    ("Q mode", ["q_mode_low", "q_mode_open", "supply_mode", "qmode_edge", "q_mode_high"]),
    ("Host ground", ["ground_q", "ground_q_ripple", "ground_burst", "ground_burst_ripple"]),
    ("Linearity", ["thd"]),
    ("Noise", ["noise"]),
    ("Supply", ["supply", "supply_samples", "supply_settled", "supply_settled_samples", "tap8_supply_shift",
                "tap8_supply_ripple"]),
    ("Model agreement", ["model_agreement", "model_fn_first", "model_fn_last"]),
    ("Function, linear range, loops and start-up", ["function_tt", "function", "range_ratio", "stability", "startup"]),
    ("Stretch", ["q35_mean", "burst35"]),
]
OTHER_GROUP = "Other rows"


def ripple_after(burst):
    return (f"ripple at the taps {WINDOW_CYCLES[0]} to {WINDOW_CYCLES[1]} cycles after {burst} with "
            f"{RAMP_CYCLES}-cycle raised-cosine ramps")


LABELS = {
    "burst": ripple_after("a burst") + " at each section's fn",
    "burst_samples": ripple_after("a burst") + " at section 1's fn, each sample",
    "burst_headroom": "smallest drain-source voltage of the cascodes, bias units, pair devices and mirror-side equalisers of sections 1 to 3 in the section-1 burst, in thermal voltages",
    "q_mode_low": "mean section Q with qmode at 0.3 vdd",
    "q_mode_open": "mean section Q with qmode left open",
    "q_mode_high": "stretch: mean section Q with qmode at 0.7 vdd",
    "supply_mode": "supply current with qmode at 0.3 vdd and 0.7 vdd",
    "qmode_edge": "largest tap peak-to-peak 20 to 25 ms after a 10 ms qmode edge, rising and falling",
    "ground_q": "mean section Q with the host's ground 10 mV above and below vss",
    "ground_q_ripple": "mean section Q with 10 mVpp at 1 MHz on the host's ground",
    "ground_burst": ripple_after("a section-1 burst") + ", the host's ground 10 mV above and below vss",
    "ground_burst_ripple": ripple_after("a section-1 burst") + ", 10 mVpp at 1 MHz on the host's ground",
    "fn_monotonic": "smallest fn(k)/fn(k+1) along the cascade, each sample",
    "fn_first": "fn of section 1, each sample",
    "fn_last": "fn of section 8, each sample",
    "fn_first_ibias_limits": "fn of section 1 with ibias 5% low and high, each sample",
    "fn_last_ibias_limits": "fn of section 8 with ibias 5% low and high, each sample",
    "q_mean": "mean section Q over the samples",
    "section_q": "Q of the drawn section variant alone, at the bias of the first and last position that it serves",
    "thd": "THD at tap 1, 60 mVpp at fn of section 1",
    "noise": "noise at tap 8, 100 Hz to 10 kHz, rms",
    "supply": "supply current, nominal devices",
    "supply_samples": "supply current, each sample",
    "supply_settled": "change of the supply current from the first to the second millisecond of its record",
    "supply_settled_samples": "the same change of the supply current, each sample",
    "tap8_supply_shift": "tap 8 DC level shift from a 1.62 V to a 1.98 V supply",
    "tap8_supply_ripple": "gain from vdd ripple to tap 8, 100 Hz to 10 kHz",
    "model_agreement": "peak gain of tap 8, model against transistors",
    "model_fn_first": "fn of section 1 in the model cascade",
    "model_fn_last": "fn of section 8 in the model cascade",
    "function_tt": "selectivity of the tap currents at 1.41 kHz, typical corner",
    "function": "selectivity of the tap currents at 1.41 kHz",
    "range_ratio": "linear range of the wide OTA over the narrow OTA",
    "stability": "phase margin of the line-end loops and the wide OTA follower",
    "startup": "selectivity after power-up from 0 V, 100 us and 10 ms ramps",
    "q35_mean": "mean section Q at the Q 3.5 setting",
    "burst35": ripple_after("a burst") + " at the Q 3.5 setting, nominal devices only (over mismatch see the README's design records)",
}
PATTERN_LABELS = [
    (r"q_sigma_s(\d+)", "sigma of Q over mean, section {}"),
    (r"q_section_s(\d+)", "Q of section {}, nominal devices"),
]

# figures of the model bench that compare the model with the transistors; the rest are the model's own
MODEL_BENCH = "model"
MODEL_COMPARED = {"gain_err_db"}

CELL_WORDS = {"hohtap_section": "sections", "hohtap_bias": "bias block"}
IMAGES = {
    "response": "datasheet_response.png",
    "q": "datasheet_q.png",
    "burst": "datasheet_burst.png",
    "noise": "datasheet_noise.png",
}
TABLE_FILE = "datasheet_table.rst"
CURVES_FILE = "datasheet_curves.rst"
FIGURE_WIDTH = 7.5
DPI = 100


# reading a run

def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: not TOML ({error})") from None


def read_values(path):
    """Rows of a values.csv, each with its value as a finite float."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != VALUE_COLUMNS:
                raise MeasureError(f"{path}: columns {reader.fieldnames}, expected {VALUE_COLUMNS}")
            rows = list(reader)
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if not rows:
        raise MeasureError(f"{path}: no rows")
    for number, row in enumerate(rows, start=2):
        if None in row or any(row[name] is None for name in VALUE_COLUMNS):
            raise MeasureError(f"{path}:{number}: wrong number of fields")
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise MeasureError(f"{path}:{number}: value {row['value']!r} is not a number") from None
        if not math.isfinite(row["value"]):
            raise MeasureError(f"{path}:{number}: value is not finite")
    return rows


def read_config(path):
    """Specification rows and corner names of a configuration and the files it includes."""
    path = Path(path)
    specs, corners = {}, []
    files = [path]
    seen = set()
    while files:
        file = files.pop(0)
        if file in seen:
            continue
        seen.add(file)
        data = read_toml(file)
        for spec in data.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise MeasureError(f"{file}: a [[spec]] has no name or figure")
            specs[spec["name"]] = spec
        corners += [corner["name"] for corner in data.get("corner", [])]
        # includes are relative to the project's root, the folder above signoff/
        include = data.get("include")
        if include:
            for name in [include] if isinstance(include, str) else include:
                files.append(Path(name) if Path(name).is_absolute() else path.parent.parent / name)
    if not corners:
        raise MeasureError(f"{path}: no [[corner]] in the configuration or its includes")
    return specs, corners


def read_pending(path):
    """Reasons of the open items, keyed as NAME:CHECK:ITEM."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    reasons = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        reasons[key] = reason.strip()
    return reasons


def command_of(folder, name):
    """The command that wrote a run folder, from its name: NAME for signoff run, NAME.sim.BENCH for signoff sim."""
    match = re.fullmatch(rf"{re.escape(name)}\.sim\.(\S+)", folder.name)
    if match:
        return f"signoff sim signoff/{name}.toml {match.group(1)}"
    return f"signoff run signoff/{name}.toml"


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


class Run:
    """One sign-off run: its report, its values and its configuration."""

    def __init__(self, folder, config=None):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise MeasureError(f"run folder {self.folder} is missing")
        self.report = read_json(self.folder / "report.json")
        try:
            self.name = self.report["name"]
            self.items = self.report["checks"]["spec"]["items"]
            self.notes = self.report["checks"]["spec"]["notes"]
            self.version = self.report["version"]
            self.verdict = self.report["verdict"]
        except (KeyError, TypeError) as error:
            raise MeasureError(f"{self.folder}/report.json: no {error} in the report") from None
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.values_digest = digest(self.folder / "spec" / "values.csv")
        self.config = Path(config) if config else Path("signoff") / f"{self.name}.toml"
        self.specs, self.corners = read_config(self.config)
        self.command = command_of(self.folder, self.name)

    def rows(self):
        """Every row of the run's report, of its values and of its configuration, in that order.

        A report item with neither a row in the configuration nor a value is
        signoff's own check of the configuration (the corners of kind analog)
        and is not a row.
        """
        valued = {value["row"] for value in self.values}
        names = [item["name"] for item in self.items
                 if "/" not in item["name"] and (item["name"] in self.specs or item["name"] in valued)]
        names += [value["row"] for value in self.values]
        names += list(self.specs)
        return list(dict.fromkeys(names))

    def status(self, name):
        """The report's verdict on a row: 'pass' or 'fail', from its item or, for a stretch row, from its note; None if it has neither."""
        for item in self.items:
            if item["name"] == name:
                return item.get("status")
        for note in self.notes:
            match = re.match(rf"stretch row {re.escape(name)}, (met|missed)\b", note)
            if match:
                return "pass" if match.group(1) == "met" else "fail"
        return None

    def values_of(self, row):
        return [value for value in self.values if value["row"] == row]

    def describe(self):
        return f"{self.folder} ({self.command}, signoff {self.version}, verdict {self.verdict}, values.csv sha256 {self.values_digest})"


class SpectrumRun:
    """A run folder that is read for the noise spectrum only, such as one that signoff sim wrote."""

    def __init__(self, folder, name):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise MeasureError(f"run folder {self.folder} is missing")
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.values_digest = digest(self.folder / "spec" / "values.csv")
        self.command = command_of(self.folder, name)

    def values_of(self, row):
        return [value for value in self.values if value["row"] == row]

    def describe(self):
        return f"{self.folder} ({self.command}, values.csv sha256 {self.values_digest})"


# where a figure came from

def corner_of(where):
    return where.split()[0].rstrip(",")


def where_folders(where):
    """Run folder names of one line of values.csv: 'tt section=1' is tt_section_1, and 'tt, mean of 40 samples' is tt_sample_1 to tt_sample_40."""
    match = re.fullmatch(r"(\S+), \S+ of (\d+) samples", where)
    if match:
        return [f"{match.group(1)}_sample_{k}" for k in range(1, int(match.group(2)) + 1)]
    if "," in where:
        raise MeasureError(f"values.csv: cannot place {where!r} in a run folder")
    parts = []
    tokens = where.split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token == "sample" and index + 1 < len(tokens):
            parts.append(f"sample_{tokens[index + 1]}")
            index += 2
            continue
        parts.append(token.replace("=", "_"))
        index += 1
    return ["_".join(parts)]


def run_folder(run, bench, name):
    folder = run.folder / "spec" / bench / name
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} is missing")
    if not any((folder / log).is_file() for log in ("run.log", "command.log")):
        raise MeasureError(f"run folder {folder} has no run.log or command.log")
    return folder


def cell_words(cell):
    """A cell as the table names it; the section's drawn variants are all 'sections'."""
    return CELL_WORDS.get(re.sub(r"^(hohtap_section)_\w+$", r"\1", cell), cell)


@functools.lru_cache(maxsize=None)
def netlist_source(folder):
    """What the cells of one run were: 'extracted section, schematic bias block', 'extracted' or 'schematic'.

    A deck whose cells.spice holds no subcircuit ran on the schematic cells
    that it includes itself.
    """
    path = folder / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    extracted, schematic = [], []
    for index, line in enumerate(lines):
        match = re.match(r"\s*\.subckt\s+(\S+)", line, flags=re.IGNORECASE)
        if match:
            before = lines[index - 1].lower() if index else ""
            (extracted if "extracted" in before else schematic).append(match.group(1))
    if extracted and schematic:
        words = [f"extracted {cell_words(cell)}" for cell in extracted]
        words += [f"schematic {cell_words(cell)}" for cell in schematic]
        source = ", ".join(dict.fromkeys(words))
    elif extracted:
        source = "extracted"
    else:
        source = "schematic"
    return source


# the table

def label_of(name, spec):
    if name in LABELS:
        return LABELS[name]
    for pattern, text in PATTERN_LABELS:
        match = re.fullmatch(pattern, name)
        if match:
            return text.format(match.group(1))
    return spec.get("about", name)


def group_of(name):
    for index, (_, patterns) in enumerate(GROUPS):
        for rank, pattern in enumerate(patterns):
            if fnmatch.fnmatchcase(name, pattern):
                return index, rank
    return len(GROUPS), 0


def number_text(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    if abs(value) >= 1e-3:
        return f"{value:#.4g}".rstrip(".")
    return f"{value:.2e}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    raise MeasureError(f"row {spec['name']} has no limit")


def worst(values, spec):
    """The value nearest its limit: the largest under a lone max, the smallest over a lone min, else the least margin in the window."""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value["value"] - low, high - value["value"]) / (high - low))
    if high is not None:
        return max(values, key=lambda value: value["value"])
    return min(values, key=lambda value: value["value"])


def corner_text(values, spec):
    if not values:
        return "not run"
    if spec.get("min") is not None and spec.get("max") is not None:
        least = min(value["value"] for value in values)
        greatest = max(value["value"] for value in values)
        if len(values) == 1 or least == greatest:
            return number_text(least)
        return f"{number_text(least)} to {number_text(greatest)}"
    return number_text(worst(values, spec)["value"])


def row_source(run, bench, figure, folders):
    sources = sorted({netlist_source(folder) for folder in folders})
    source = "; ".join(sources)
    if bench == MODEL_BENCH:
        return f"model against {source}" if figure in MODEL_COMPARED else "model"
    return source


def build_row(run, name, pending):
    spec = run.specs.get(name)
    if spec is None:
        raise MeasureError(f"row {name} of {run.folder} is not in {run.config} or its includes")
    bench, _, figure = spec["figure"].partition(".")
    values = run.values_of(name)
    reason = pending.get(f"{run.name}:spec:{name}")
    stretch = bool(spec.get("stretch"))
    row = {
        "name": name,
        "run": run,
        "label": label_of(name, spec),
        "limit": limit_text(spec),
        "bench": bench,
        "notes": [],
    }

    status = run.status(name)
    if not values:
        row.update(corners={corner: "not run" for corner in run.corners}, worst="", runs=0, source="")
        if reason is not None:
            row["status"] = "pending"
            row["notes"].append(open_item(name, reason))
        elif status is None:
            row["status"] = "not run"
            row["notes"].append(f"``{name}`` is in {run.config} but not in the report of this run.")
        else:
            raise MeasureError(f"row {name} has no values in {run.folder}/spec/values.csv and no pending row")
        return row

    folders = set()
    for value in values:
        folders.update(run_folder(run, bench, folder) for folder in where_folders(value["where"]))
    if status not in ("pass", "fail"):
        raise MeasureError(f"row {name}: no pass or fail for it in {run.folder}/report.json (found {status!r})")

    by_corner = {corner: [value for value in values if corner_of(value["where"]) == corner] for corner in run.corners}
    strays = [value["where"] for value in values if corner_of(value["where"]) not in run.corners]
    if strays:
        raise MeasureError(f"row {name}: {strays[0]!r} is at no corner of {run.config}")
    highest = worst(values, spec)
    row.update(
        corners={corner: corner_text(by_corner[corner], spec) for corner in run.corners},
        worst=f"{number_text(highest['value'])} ({highest['where']})",
        status=("met" if status == "pass" else "unmet") + (", stretch" if stretch else ""),
        runs=len(folders),
        source=row_source(run, bench, figure, folders),
    )

    missing = [corner for corner in run.corners if not by_corner[corner]]
    if missing:
        if spec.get("corners") and spec.get("reason"):
            row["notes"].append(f"``{name}`` is run at {' and '.join(spec['corners'])} only, for the reason given in "
                                f"its configuration, \"{escape(spec['reason'])}\".")
        else:
            row["notes"].append(f"This run has no value of ``{name}`` at {' or '.join(missing)}.")
    if reason is not None:
        row["notes"].append(open_item(name, reason))
    return row


def open_item(name, reason):
    return f"``{name}`` is an open item, whose entry in signoff/pending reads \"{escape(reason)}\"."


def collect_rows(runs, pending):
    rows = []
    for run in runs:
        rows += [build_row(run, name, pending) for name in run.rows()]
    # a row that several runs hold, such as each drawn variant's section_q, is labelled with its run
    names = [row["name"] for row in rows]
    for row in rows:
        if names.count(row["name"]) > 1:
            row["label"] += f" ({row['run'].name})"
    order = {id(row): position for position, row in enumerate(rows)}
    return sorted(rows, key=lambda row: (*group_of(row["name"]), order[id(row)]))


def list_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header, *lines]:
        for index, cell in enumerate(cells):
            out.append((("   * - " if index == 0 else "     - ") + cell).rstrip())
    return out


def escape(text):
    return text.replace("*", r"\*").replace("`", r"\`").replace("|", r"\|")


def table_rst(runs, rows, missing_section, invocation):
    corners = runs[0].corners
    lines = [generated_header(runs, invocation), ""]
    run_lines = [f"``{run.name}`` is ``{run.command}``, run folder {run.folder}, signoff {run.version}, verdict {run.verdict}"
                 for run in runs]
    lines += ["The figures below come from these runs:", ""]
    lines += [f"- {text}." for text in run_lines]
    lines += [""]

    titles = [title for title, _ in GROUPS] + [OTHER_GROUP]
    for index, title in enumerate(titles):
        members = [row for row in rows if group_of(row["name"])[0] == index]
        if not members and not (title == "Q" and missing_section):
            continue
        lines += [title, "~" * len(title), ""]
        if members:
            body = []
            for row in members:
                body.append([
                    escape(row["label"]),
                    escape(row["limit"]),
                    *[row["corners"].get(corner, "") for corner in corners],
                    escape(row["worst"]),
                    row["status"],
                    run_text(row),
                    row["source"],
                ])
            header = ["Figure", "Limit", *corners, "Worst (where)", "Status", "Run", "Source"]
            widths = [24, 12, *[9] * len(corners), 14, 7, 12, 14]
            lines += list_table(header, body, widths) + [""]
        notes = [note for row in members for note in row["notes"]]
        if title == "Q" and missing_section:
            notes.append(missing_section)
        for note in notes:
            lines += [f"- {note}"]
        if notes:
            lines += [""]
    return "\n".join(lines).rstrip("\n") + "\n"


def run_text(row):
    text = f"{row['run'].name}: {row['bench']}"
    if row["runs"]:
        text += f", {row['runs']} run" + ("s" if row["runs"] > 1 else "")
    return text


def generated_header(runs, invocation):
    described = "\n".join(f"   {run.describe()}" for run in runs)
    return f".. Generated by {invocation} from\n{described}\n   Do not edit. Run make datasheet again after a new run."


# the curves

def figure_bytes(figure, description):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI,
                   metadata={"Software": f"{PROGRAM}, matplotlib {matplotlib.__version__}", "Description": description})
    plt.close(figure)
    data = buffer.getvalue()
    return data


def read_ac(folder):
    path = folder / "ac.data"
    freq, vectors = read_wrdata(path, "frequency", complex_values=True)
    vin, *taps = require(vectors, ["vin", *[f"vtap{k}" for k in range(1, SECTIONS + 1)]], path)
    return freq, vin, np.array(taps)


def tap_colours():
    return plt.cm.viridis(np.linspace(0, 0.9, SECTIONS))


def response_curve(run, description):
    folders = [run_folder(run, "ac", corner) for corner in run.corners]
    figure, axes = plt.subplots(1, len(folders), figsize=(FIGURE_WIDTH, 2.7), sharey=True, layout="constrained")
    axes = np.atleast_1d(axes)
    colours = tap_colours()
    highest = 0.0
    for axis, corner, folder in zip(axes, run.corners, folders):
        freq, vin, taps = read_ac(folder)
        gains = 20 * np.log10(np.abs(taps / vin))
        highest = max(highest, gains.max())
        for k, gain in enumerate(gains):
            axis.semilogx(freq, gain, color=colours[k], linewidth=1, label=f"tap {k + 1}")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("frequency (Hz)", fontsize=8)
    axes[0].set_ylim(-40, 5 * math.ceil(highest / 5 + 0.5))
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("vtap / vin (dB)", fontsize=8)
    axes[-1].legend(fontsize=6, ncol=2, loc="lower left")
    sources = sorted({netlist_source(folder) for folder in folders})
    caption = (f"Gain from vin to every tap at {' and '.join(run.corners)}, nominal devices, q mode low. "
               f"From ``{run.command}``, bench ac, run folders {run.folder}/spec/ac/CORNER ({'; '.join(sources)}).")
    return figure_bytes(figure, description), caption


def q_samples(run):
    """Q of every section in each mismatch sample of the q_mean row, by corner, fitted from the ac data."""
    values = run.values_of("q_mean")
    if not values:
        raise MeasureError(f"row q_mean has no values in {run.folder}/spec/values.csv")
    by_corner, folders = {}, []
    for value in values:
        corner = corner_of(value["where"])
        for name in where_folders(value["where"]):
            folder = run_folder(run, "ac", name)
            freq, vin, taps = read_ac(folder)
            try:
                _, qs = fit_cascade(freq, vin, taps)
            except MeasureError as error:
                raise MeasureError(f"{folder}/ac.data: {error}") from None
            by_corner.setdefault(corner, []).append(qs)
            folders.append(folder)
    return {corner: np.array(qs) for corner, qs in by_corner.items()}, folders


def q_curve(run, description):
    samples, folders = q_samples(run)
    spec = run.specs.get("q_mean")
    if spec is None:
        raise MeasureError(f"row q_mean is not in {run.config}")
    figure, axis = plt.subplots(figsize=(FIGURE_WIDTH, 3.0), layout="constrained")
    sections = np.arange(1, SECTIONS + 1)
    corners = [corner for corner in run.corners if corner in samples]
    offsets = np.linspace(-0.25, 0.25, len(corners)) if len(corners) > 1 else [0.0]
    generator = np.random.default_rng(1)
    for offset, corner, colour in zip(offsets, corners, plt.cm.tab10.colors):
        qs = samples[corner]
        jitter = generator.uniform(-0.05, 0.05, qs.shape)
        axis.plot((sections + offset)[None, :] + jitter, qs, ".", color=colour, markersize=2.5, alpha=0.6)
        axis.plot(sections + offset, qs.mean(axis=0), "_", color=colour, markersize=12, markeredgewidth=2,
                  label=f"{corner}, {len(qs)} samples, mean")
    for limit in (spec.get("min"), spec.get("max")):
        if limit is not None:
            axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xticks(sections)
    axis.set_xlabel("section", fontsize=8)
    axis.set_ylabel("Q", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    counts = ", ".join(f"{len(samples[corner])} at {corner}" for corner in corners)
    sources = sorted({netlist_source(folder) for folder in folders})
    caption = (f"Q of every section in each mismatch sample ({counts}), fitted by hohtap.fit from the ac data of "
               f"``{run.command}``, bench ac, run folders {run.folder}/spec/ac/CORNER_sample_N ({'; '.join(sources)}). "
               f"The bars are the means over the samples, and the dashed lines the specification's "
               f"{spec['min']:g} to {spec['max']:g} for the mean Q.")
    return figure_bytes(figure, description), caption


def burst_curve(run, description):
    values = run.values_of("burst")
    spec = run.specs.get("burst")
    if not values or spec is None:
        raise MeasureError(f"row burst has no values in {run.folder}/spec/values.csv or is not in {run.config}")
    highest = worst(values, spec)
    match = re.search(r"section=(\d+)", highest["where"])
    if not match:
        raise MeasureError(f"burst row: no section in {highest['where']!r}")
    section = int(match.group(1))
    (name,) = where_folders(highest["where"])
    folder = run_folder(run, "burst", name)

    # the bench's own frequency, the -90 degree point of the section in its ac run
    freq, vectors = read_wrdata(folder / "ac.data", "frequency", complex_values=True)
    below = "vin" if section == 1 else f"vtap{section - 1}"
    reference, tap = require(vectors, [below, f"vtap{section}"], folder / "ac.data")
    f = find_fn(freq, tap / reference)

    time, vectors = read_wrdata(folder / "burst.data", "time", complex_values=False)
    taps = np.array(require(vectors, [f"vtap{k}" for k in range(1, SECTIONS + 1)], folder / "burst.data"))
    start = burst_end(f) + WINDOW_CYCLES[0] / f
    stop = burst_end(f) + WINDOW_CYCLES[1] / f
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{folder}/burst.data does not cover the ripple window")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(FIGURE_WIDTH, 4.2), layout="constrained")
    colours = tap_colours()
    for k, trace in enumerate(taps):
        top.plot(1e3 * time, trace, color=colours[k], linewidth=0.7, label=f"tap {k + 1}")
        window = trace[inside]
        bottom.plot(1e3 * time[inside], 1e3 * (window - window.mean()), color=colours[k], linewidth=0.8)
    top.axvspan(1e3 * start, 1e3 * stop, color="grey", alpha=0.2)
    top.set_ylabel("tap (V)", fontsize=8)
    top.legend(fontsize=6, ncol=4, loc="upper right")
    bottom.set_xlabel("time (ms)", fontsize=8)
    bottom.set_ylabel("tap about its mean (mV)", fontsize=8)
    for axis in (top, bottom):
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    caption = (f"Taps during and after the 300 mVpp burst at the fn of section {section} ({f:.0f} Hz) at "
               f"{corner_of(highest['where'])}, the worst case of the burst row. The shaded span is the window from "
               f"{WINDOW_CYCLES[0]} to {WINDOW_CYCLES[1]} cycles after the last full cycle, shown below with each tap "
               f"about its mean, where the row's figure of {number_text(highest['value'])} {highest['unit']} is taken. From ``{run.command}``, bench "
               f"burst, run folder {run.folder}/spec/burst/{name} ({netlist_source(folder)}).")
    return figure_bytes(figure, description), caption


def noise_curve(run, description):
    values = run.values_of("noise")
    if not values:
        raise MeasureError(f"row noise has no values in {run.folder}/spec/values.csv")
    figure, axis = plt.subplots(figsize=(FIGURE_WIDTH, 3.0), layout="constrained")
    folders, figures = [], []
    for value, colour in zip(values, plt.cm.tab10.colors):
        (name,) = where_folders(value["where"])
        folder = run_folder(run, "noise", name)
        path = folder / "noise.data"
        if not path.is_file():
            raise MeasureError(f"{path} is missing: the noise bench of this run wrote no spectrum")
        freq, vectors = read_wrdata(path, "frequency", complex_values=False)
        (density,) = require(vectors, ["onoise_spectrum"], path)
        axis.loglog(freq, 1e6 * density, color=colour, linewidth=1.2,
                    label=f"{value['where']}, {number_text(value['value'])} {value['unit']} integrated")
        folders.append(folder)
        figures.append(f"{number_text(value['value'])} {value['unit']} at {value['where']}")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("noise at tap 8 (uV/sqrt(Hz))", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    sources = sorted({netlist_source(folder) for folder in folders})
    command = run.command
    if command.startswith("signoff sim"):
        command += " --corner " + ",".join(corner_of(value["where"]) for value in values)
    caption = (f"Output noise density at tap 8 from the .noise analysis of the noise bench, whose integral from "
               f"100 Hz to 10 kHz is the noise row's figure ({'; '.join(figures)}). From ``{command}``, "
               f"run folders {run.folder}/spec/noise/CORNER ({'; '.join(sources)}).")
    return figure_bytes(figure, description), caption


def curves_rst(runs, noise_run, captions, invocation):
    header = generated_header(runs if noise_run is runs[0] else [*runs, noise_run], invocation)
    lines = [header, ""]
    for key in ("response", "q", "burst", "noise"):
        lines += [f".. figure:: {IMAGES[key]}", "   :width: 100%", "", f"   {captions[key]}", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


# writing

def generate(run_folder_path, out, config=None, pending_path=Path("signoff/pending"), section_folders=(),
             noise_folder=None, invocation=PROGRAM):
    """Every generated file of the datasheet, written only once all of them are made."""
    main = Run(run_folder_path, config)
    runs = [main]
    missing_section = None
    if section_folders:
        runs += [Run(folder) for folder in section_folders]
    else:
        missing_section = ("The drawn section variants' own rows (signoff/hohtap_section_s12.toml, _s34 and _s58) are "
                           "not in this table, because no run of those configurations was given to the generator.")
    pending = read_pending(pending_path)
    rows = collect_rows(runs, pending)
    noise_run = main if noise_folder is None else SpectrumRun(noise_folder, main.name)

    description = f"Generated by {invocation} from {main.describe()}"
    images, captions = {}, {}
    images["response"], captions["response"] = response_curve(main, description)
    images["q"], captions["q"] = q_curve(main, description)
    images["burst"], captions["burst"] = burst_curve(main, description)
    noise_description = description if noise_run is main else f"Generated by {invocation} from {noise_run.describe()}"
    images["noise"], captions["noise"] = noise_curve(noise_run, noise_description)

    files = {TABLE_FILE: table_rst(runs, rows, missing_section, invocation).encode(),
             CURVES_FILE: curves_rst(runs, noise_run, captions, invocation).encode()}
    files.update({IMAGES[key]: data for key, data in images.items()})

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, data in files.items():
        temporary = out / f".{name}.tmp"
        temporary.write_bytes(data)
        temporary.replace(out / name)
    return sorted(files)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Write the generated parts of doc/datasheet.rst.")
    parser.add_argument("run", nargs="?", default="build/signoff/hohtap", help="run folder of signoff run signoff/hohtap.toml")
    parser.add_argument("--config", help="configuration of the run (default signoff/NAME.toml from its report)")
    parser.add_argument("--section-run", action="append",
                        help="run folder of signoff run signoff/hohtap_section_sNN.toml, once for each drawn variant "
                             "(default every hohtap_section_* beside the run folder)")
    parser.add_argument("--without-section", action="store_true",
                        help="leave the drawn section's own rows out, and say so in the table")
    parser.add_argument("--noise-run", help="take the noise spectra from this run folder, such as a signoff sim of the noise bench")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    if args.without_section and args.section_run:
        parser.error("--section-run and --without-section exclude each other")

    if args.without_section:
        sections = []
    elif args.section_run:
        sections = [Path(folder) for folder in args.section_run]
    else:
        sections = sorted(Path(args.run).parent.glob("hohtap_section_*"))
    variants = sorted(Path("signoff").glob("hohtap_section_*.toml"))
    if not args.without_section and len(sections) != len(variants):
        print(f"datasheet: {len(sections)} run folders of the drawn variants for {len(variants)} configurations "
              f"(signoff run signoff/hohtap_section_sNN.toml writes each; --without-section leaves their rows out)",
              file=sys.stderr)
        return 1
    for folder in sections:
        if not folder.is_dir():
            print(f"datasheet: run folder {folder} is missing", file=sys.stderr)
            return 1
    try:
        written = generate(args.run, args.out, config=args.config, pending_path=args.pending,
                           section_folders=sections, noise_folder=args.noise_run,
                           invocation=" ".join([PROGRAM, *(sys.argv[1:] if argv is None else argv)]))
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for name in written:
        print(f"datasheet: wrote {Path(args.out) / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
