import json
import math
import shutil
import sys
from pathlib import Path

from . import records
from .spice import MeasureError

CONFIG = "records/hohtap_records.toml"
DEEP_TAP = 3


def read_run(folder, bench, corner):
    """One run's status, time, record and failure reason from the folder that make records fills."""
    folder = Path(folder) / bench / corner
    run = {"bench": bench, "corner": corner, "record": None, "reason": "",
           "command": f"signoff sim {CONFIG} {bench} --corner {corner}"}
    try:
        run["status"] = int((folder / "status").read_text().strip())
        run["seconds"] = int((folder / "seconds").read_text().strip())
    except (OSError, ValueError):
        run.update(status=None, seconds=None, reason="not run")
        return run

    if (folder / "record.json").is_file():
        try:
            run["record"] = json.loads((folder / "record.json").read_text())
        except json.JSONDecodeError as error:
            run["reason"] = f"record.json is not readable ({error.msg})"
    if run["status"] != 0 or run["record"] is None or (run["record"] or {}).get("failures"):
        run["reason"] = run["reason"] or failure_reason(folder)
    return run


def failure_reason(folder):
    for name in ("command.log", "sim.log"):
        path = folder / name
        if not path.is_file():
            continue
        lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
        found = [line for line in lines if line.startswith(records.PROGRAM)]
        if found:
            return found[-1]
        if name == "sim.log" and lines:
            return lines[-1]
    return "no record and no log"


def table(headers, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [headers, *rows]:
        for i, cell in enumerate(row):
            lines.append(("   * - " if i == 0 else "     - ") + str(cell))
    return lines + [""]


def figure(picture, text):
    return [f".. figure:: {picture}", "", f"   {text}", ""]


def corner_words(record):
    return f"{record['corner']} ({record['process']}, {record['vdd']} V, {record['temp']} C)"


def value(number, digits):
    return "" if number is None else f"{number:.{digits}f}"


# sections of the document

def runs_section(runs, commit):
    rows = []
    for run in runs:
        if run["status"] is None:
            result = "not run"
        elif run["status"] == 0 and not run["reason"]:
            result = "finished"
        else:
            result = f"failed: {run['reason']}"
        seconds = "" if run["seconds"] is None else str(run["seconds"])
        rows.append([f"``{run['command']}``", run["corner"], seconds, result])
    lines = ["Runs", "----", "",
             f"Every run below was made by ``make records`` on commit {commit}, one after another.", ""]
    return lines + table(["command", "corner", "time (s)", "result"], rows, [56, 10, 8, 26])


def compression_section(runs):
    levels = records.LEVELS_MVPP
    lines = [
        "Compression and distortion",
        "--------------------------",
        "",
        f"Each tap is driven by a sine at its own peak frequency, read from the ac response of the model "
        f"cascade, at {len(levels)} levels spaced evenly in log from {levels[0]:.2f} to {levels[-1]:.0f} mVpp. "
        f"The level is that of the source behind the fixture's 10 kOhm. Every level runs for "
        f"{records.RUN_CYCLES} cycles at {records.STEPS_PER_CYCLE} steps a cycle, and the tap's fundamental "
        f"must agree within {100 * records.SETTLE_TOLERANCE:g}% over the last two sets of {records.CYCLES} "
        f"cycles. The gain is the tap's fundamental over the source amplitude, and THD counts harmonics 2 to 9 "
        f"over the last {records.CYCLES} cycles.",
        "",
        f"The 1 dB compression input is where the gain has fallen {records.COMPRESSION_DB:g} dB under the ac "
        "peak gain. Between the two sweep levels around it the loss is taken as a power of the level. "
        "The dynamic range is the tap's rms output at that input over "
        "its integrated output noise from 100 Hz to 10 kHz. The model has no noise sources, so the noise "
        "comes from .noise on the transistor cascade (extracted sections, schematic bias block) at the same "
        "corner, once for each tap.",
        "",
    ]
    done = [run for run in runs if run["bench"] == "compression" and run["record"]]
    deep = [row["p1db_mvpp"] for run in done for row in run["record"]["taps"]
            if row["tap"] >= DEEP_TAP and "p1db_mvpp" in row]
    if deep:
        lines += [
            f"From tap {DEEP_TAP} on, the 1 dB compression input lies between {min(deep):.2f} and "
            f"{max(deep):.2f} mVpp in the runs below. The deep taps compress this early because the narrow "
            "feedback amplifier limits first, as the ratio of linear ranges intends. Near a section's fn its "
            "input, the difference between v1 and the section output, is about 1.4 times the output "
            "(tau2 = 2 tau1), and its loss of gain lowers Q.",
            "",
        ]
    for run in done:
        record = run["record"]
        rows = []
        for row in record["taps"]:
            rows.append([row["tap"], value(row["fpeak_hz"], 0), value(row["gain_db"], 2),
                         value(row.get("p1db_mvpp"), 2), value(row.get("p1db_out_mvrms"), 2),
                         value(row["noise_uvrms"], 0), value(row.get("range_db"), 1),
                         value(row["thd_60mvpp_pct"], 2)])
        lines += [f"At {corner_words(record)}:", ""]
        lines += table(["tap", "peak (Hz)", "small-signal gain (dB)", "1 dB compression input (mVpp)",
                        "output there (mVrms)", "noise, transistors (uVrms)", "dynamic range (dB)",
                        "THD at 60 mVpp (%)"], rows)
        for failure in record["failures"]:
            lines += [f"Not found in this run: {failure}.", ""]
        pictures = record["pictures"]
        lines += figure(pictures[0], f"Gain under the small-signal gain and THD of each tap, Verilog-A model at "
                                     f"{record['corner']} (``{run['command']}``).")

    lines += [
        "The spot check reruns tap 1 on the transistor cascade at the same corner and frequency, at 60 mVpp "
        "(the level of the specification's THD row) and at the sweep level nearest tap 1's 1 dB compression "
        "input. The difference is the model's figure less the transistors'.",
        "",
    ]
    rows = []
    for run in done:
        for spot in run["record"]["spots"]:
            rows.append([run["corner"], value(spot["mvpp"], 1), value(spot["model_gain_db"], 3),
                         value(spot["transistor_gain_db"], 3),
                         value(spot["model_gain_db"] - spot["transistor_gain_db"], 3),
                         value(spot["model_thd_pct"], 2), value(spot["transistor_thd_pct"], 2)])
    lines += table(["corner", "input (mVpp)", "gain, model (dB)", "gain, transistors (dB)", "difference (dB)",
                    "THD, model (%)", "THD, transistors (%)"], rows)
    lines += [
        "The model has no common-mode window, so the levels above the spot checks are the model's alone.",
        "",
    ]
    return lines


def envelopes_section(runs):
    low, high = records.CHIRP_HZ
    levels = " and ".join(f"{mvpp:g}" for mvpp in records.CHIRP_MVPP)
    lines = [
        "Long inputs",
        "-----------",
        "",
        f"The chirp sweeps from {low:.0f} Hz to {high / 1e3:.0f} kHz in {records.DURATION:g} s with a "
        f"logarithmic rate and {1e3 * records.FADE:.0f} ms raised-cosine fades at its ends, at {levels} mVpp. "
        f"The speech-like input is {records.DURATION:g} s of the vowels /a/, /i/ and /u/ and a hiss. A glottal "
        f"pulse train (pitch falling from {records.PITCH_HZ[0]:.0f} to {records.PITCH_HZ[1]:.0f} Hz, "
        f"{100 * records.JITTER:g}% jitter, seed {records.SPEECH_SEED}) drives three formant resonators for "
        "each vowel, with the formants of Peterson and Barney (Control Methods Used in a Study of the "
        f"Vowels). The hiss is noise from {records.HISS_HZ[0]:.0f} to {records.HISS_HZ[1]:.0f} Hz, and the "
        f"whole input is scaled to a peak of {records.SPEECH_MVPP / 2:g} mV. Both inputs are generated by "
        f"hohtap.records and fed as PWL sources sampled at {records.RATE / 1e3:.0f} kHz.",
        "",
        "Each tap's envelope is the magnitude of the Hilbert transform of the tap about its level at rest. "
        "The chirp's frequency at the moment an envelope peaks is the tap's best frequency under the sweep.",
        "",
    ]
    for run in runs:
        record = run["record"]
        if run["bench"] != "envelopes" or not record:
            continue
        chirps = [f"chirp_{mvpp:g}mvpp" for mvpp in record["chirp_mvpp"]]
        shifts = [[100 * (row[name]["hz_at_peak"] / row["fpeak_hz"] - 1) for row in record["taps"]]
                  for name in chirps]
        words = [f"{min(shift):+.1f}% to {max(shift):+.1f}% at {mvpp:g} mVpp"
                 for mvpp, shift in zip(record["chirp_mvpp"], shifts)]
        lines += [f"Against each tap's ac peak, that frequency differs by {' and by '.join(words)}. The larger "
                  "chirp is past every tap's 1 dB compression, which lowers Q and with it the best frequency.",
                  ""]
        headers = ["tap", "ac peak (Hz)"]
        for mvpp in record["chirp_mvpp"]:
            headers += [f"{mvpp:g} mVpp chirp, peak (mV)", "chirp frequency there (Hz)"]
        headers.append("speech, peak (mV)")
        rows = []
        for row in record["taps"]:
            cells = [row["tap"], value(row["fpeak_hz"], 0)]
            for name in chirps:
                cells += [value(row[name]["peak_mv"], 2), value(row[name]["hz_at_peak"], 0)]
            rows.append(cells + [value(row["speech_peak_mv"], 1)])
        lines += [f"At {corner_words(record)}:", ""]
        lines += table(headers, rows)
        chirp_picture, speech_picture = record["pictures"]
        lines += figure(chirp_picture, f"Tap envelopes under the chirp, Verilog-A model at {record['corner']} "
                                       f"(``{run['command']}``).")
        lines += figure(speech_picture, f"The speech-like input and the tap envelopes in 10 ms means, "
                                        f"Verilog-A model at {record['corner']} (``{run['command']}``).")
        for spot in record["spots"]:
            difference = 20 * math.log10(spot["model_mv"] / spot["transistor_mv"])
            lines += [
                f"The spot check runs the {spot['mvpp']:g} mVpp chirp from {spot['from_hz']:.0f} to "
                f"{spot['to_hz']:.0f} Hz, around tap {spot['tap']}'s peak at that level, on the model and on "
                f"the transistor cascade at {record['corner']}. The peak of tap {spot['tap']}'s envelope is "
                f"{spot['model_mv']:.2f} mV from the model and {spot['transistor_mv']:.2f} mV from the "
                f"transistors, a difference of {difference:+.3f} dB.",
                "",
            ]
    return lines


def parse_runs(texts):
    """BENCH:CORNER pairs, as make records lists them."""
    runs = []
    for text in texts:
        bench, _, corner = text.partition(":")
        if bench not in records.RECORDS or not corner:
            raise MeasureError(f"run {text!r} is not BENCH:CORNER with a bench of {', '.join(records.RECORDS)}")
        runs.append((bench, corner))
    return runs


def write(folder, doc, commit, pairs):
    runs = [read_run(folder, bench, corner) for bench, corner in pairs]
    sources = {run["record"]["section"] for run in runs if run["record"]}
    section = " and ".join(sorted(sources)) or "no"
    lines = [
        f".. generated by python3 -m hohtap.records_doc from the runs of make records, listed under Runs",
        "",
        "Long records",
        "============",
        "",
        "These records show the cascade under inputs too long for CI, a sweep of level at every tap and a "
        "second of chirp and of speech-like sound. They are made with the Verilog-A section model. In every "
        "run the model's eight sections take their parameters from block runs of the section at the run's "
        f"corner ({section} section, schematic bias block), as the model bench does. One point of each "
        "record is run again on the transistor cascade at the same corner, and the difference is given. "
        "A failed run is listed with its reason.",
        "",
    ]
    lines += compression_section(runs)
    lines += envelopes_section(runs)
    lines += runs_section(runs, commit)

    doc = Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    for run in runs:
        if run["record"]:
            for picture in run["record"]["pictures"]:
                source = Path(folder) / run["bench"] / run["corner"] / picture
                if not source.is_file():
                    raise MeasureError(f"{source} is missing")
                shutil.copyfile(source, doc / picture)
    (doc / "records.rst").write_text("\n".join(lines).rstrip("\n") + "\n")
    return [run for run in runs if run["status"] != 0 or run["reason"]]


def run_commit(folder):
    """The commit that make records ran on, as git describe --always --dirty gave it."""
    try:
        text = (Path(folder) / "commit").read_text().strip()
    except OSError:
        raise MeasureError(f"{folder}/commit is missing, so the runs cannot be named") from None
    if not text or len(text.split()) != 1:
        raise MeasureError(f"{folder}/commit holds {text!r}, not one commit")
    return text.removesuffix("-dirty") + (" with uncommitted changes" if text.endswith("-dirty") else "")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python3 -m hohtap.records_doc RUN_FOLDER DOC_FOLDER BENCH:CORNER...", file=sys.stderr)
        return 2
    try:
        failed = write(argv[0], argv[1], run_commit(argv[0]), parse_runs(argv[2:]))
    except MeasureError as error:
        print(f"records_doc: {error}", file=sys.stderr)
        return 1
    for run in failed:
        print(f"records_doc: {run['command']}: {run['reason'] or 'failed'}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
