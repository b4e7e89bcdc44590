import json
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import signal

from .linear import SECTIONS
from .model import OSDI, SOURCE_OHMS, extract, model_lines, run_model_cascade
from .spice import (MeasureError, deck_includes, environment, number, pwl_lines, require, run_control,
                    run_transient)
from .thd import thd

# compression sweep at each tap's peak
LEVELS_MVPP = 6 * 10 ** (np.arange(-4, 11) / 5)
STEPS_PER_CYCLE = 128
RUN_CYCLES = 60
CYCLES = 10
GRID = 64
SETTLE_TOLERANCE = 1e-3
COMPRESSION_DB = 1.0
SPOT_TAP = 1
SPOT_MVPP = 60.0
NOISE_SWEEP = "dec 50 100 10k"

# long inputs
RATE = 100e3
DURATION = 1.0
CHIRP_HZ = (100.0, 10e3)
CHIRP_MVPP = (2.0, 60.0)
SPEECH_MVPP = 60.0
SPEECH_SEED = 7
FADE = 0.01
DISPLAY_BLOCK = 2e-3
SPEECH_BLOCK = 10e-3
MIN_ENVELOPE_SAMPLES = 64
STRETCH_TAP = SECTIONS
STRETCH_SPAN = 1.6
STRETCH_RATE = 20e3

# formants of male /a/, /i/ and /u/ (Peterson and Barney, Control Methods Used in a Study of the Vowels)
FORMANTS_HZ = {"a": (730, 1090, 2440), "i": (270, 2290, 3010), "u": (300, 870, 2240)}
BANDWIDTHS_HZ = (80, 100, 120)
UTTERANCE = ((0.05, 0.30, "a"), (0.30, 0.42, "sh"), (0.42, 0.67, "i"), (0.72, 0.97, "u"))
SEGMENT_FADE = 0.015
PITCH_HZ = (140.0, 100.0)
JITTER = 0.01
GLOTTAL_HZ = 100.0
HISS_HZ = (2500.0, 6000.0)
HISS_RMS = 0.3

PROGRAM = "records"
SOURCE = "Verilog-A section model, parameters from block runs of the section at the corner"


# signals

def faded(time, duration, fade=FADE):
    """Raised-cosine fade in from zero at time 0 and out to zero at duration."""
    time = np.asarray(time, dtype=float)
    rise = np.clip(time / fade, 0.0, 1.0)
    fall = np.clip((duration - time) / fade, 0.0, 1.0)
    return 0.25 * (1 - np.cos(np.pi * rise)) * (1 - np.cos(np.pi * fall))


def chirp_frequency(time, low=CHIRP_HZ[0], high=CHIRP_HZ[1], duration=DURATION):
    return low * (high / low) ** (np.asarray(time, dtype=float) / duration)


def chirp_time(frequency, low=CHIRP_HZ[0], high=CHIRP_HZ[1], duration=DURATION):
    return duration * np.log(frequency / low) / np.log(high / low)


def log_chirp(time, amplitude, low=CHIRP_HZ[0], high=CHIRP_HZ[1], duration=DURATION):
    """A logarithmic chirp that starts at zero phase as a sine, faded at both ends."""
    if not 0 < low < high:
        raise MeasureError(f"chirp from {low} to {high} Hz does not rise")
    time = np.asarray(time, dtype=float)
    sweep = signal.chirp(time, low, duration, high, method="logarithmic", phi=-90)
    return amplitude * faded(time, duration) * sweep


def resonator(frequency, bandwidth, rate):
    """A two-pole resonator of unit gain at dc, as lfilter coefficients."""
    radius = np.exp(-np.pi * bandwidth / rate)
    denominator = [1.0, -2 * radius * np.cos(2 * np.pi * frequency / rate), radius ** 2]
    return [sum(denominator)], denominator


def glottal_source(time, generator):
    """Pulses at a falling pitch with random jitter, shaped by the glottis and the lips."""
    rate = 1 / (time[1] - time[0])
    duration = time[-1]
    pulses = np.zeros(len(time))
    moment = 0.0
    while moment < duration:
        pulses[int(round(moment * rate))] = 1.0
        pitch = PITCH_HZ[0] * (PITCH_HZ[1] / PITCH_HZ[0]) ** (moment / duration)
        moment += 1 / (pitch * (1 + JITTER * generator.standard_normal()))
    pole = np.exp(-2 * np.pi * GLOTTAL_HZ / rate)
    glottis = signal.lfilter([(1 - pole) ** 2], [1.0, -2 * pole, pole ** 2], pulses)
    return signal.lfilter([1.0, -1.0], [1.0], glottis)


def speech_like(amplitude, rate=RATE, duration=DURATION, seed=SPEECH_SEED):
    """Vowels and a hiss in the order of UTTERANCE, scaled to a peak of amplitude.

    Returns the time and the signal. The same seed always gives the same signal.
    """
    generator = np.random.default_rng(seed)
    time = np.arange(int(round(rate * duration)) + 1) / rate
    source = glottal_source(time, generator)
    hiss = signal.sosfilt(signal.butter(4, HISS_HZ, btype="bandpass", fs=rate, output="sos"),
                          generator.standard_normal(len(time)))

    voice = np.zeros(len(time))
    for start, stop, sound in UTTERANCE:
        gate = faded(time - start, stop - start, SEGMENT_FADE)
        if sound in FORMANTS_HZ:
            part = source
            for frequency, bandwidth in zip(FORMANTS_HZ[sound], BANDWIDTHS_HZ):
                part = signal.lfilter(*resonator(frequency, bandwidth, rate), part)
            level = 1.0
        else:
            part, level = hiss, HISS_RMS
        inside = gate > 0.5
        voice += gate * part * level / np.sqrt(np.mean(part[inside] ** 2))
    return time, amplitude * voice / np.abs(voice).max()


# measurements

def _record(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("time and signal differ in length or are empty")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the record is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, values


def response_peak(freq, response):
    """Frequency and gain in dB of a response's largest point, refined by a parabola in log frequency."""
    freq = np.asarray(freq, dtype=float)
    gain = 20 * np.log10(np.abs(np.asarray(response, dtype=complex)))
    if len(freq) != len(gain) or len(freq) < 3 or not np.all(np.isfinite(gain)):
        raise MeasureError("a response needs three or more finite, non-zero points")
    i = int(np.argmax(gain))
    if i in (0, len(gain) - 1):
        raise MeasureError(f"the largest gain lies at the end of the sweep ({freq[i]:.4g} Hz)")
    x = np.log(freq[i - 1:i + 2])
    curve = np.polyfit(x - x[1], gain[i - 1:i + 2], 2)
    if curve[0] >= 0:
        return float(freq[i]), float(gain[i])
    offset = -curve[1] / (2 * curve[0])
    return float(freq[i] * np.exp(offset)), float(np.polyval(curve, offset))


def tone(time, values, f, cycles=CYCLES, end=None):
    """Peak amplitude of the component at f over the whole cycles that finish at end (the record's end)."""
    time, values = _record(time, values)
    if not np.isfinite(f) or f <= 0:
        raise MeasureError(f"frequency {f} is not positive")
    end = time[-1] if end is None else end
    start = end - cycles / f
    if start < time[0] - 1e-6 / f or end > time[-1] + 1e-6 / f:
        raise MeasureError(f"record {time[0]:.6g} to {time[-1]:.6g} s does not hold {cycles} cycles "
                           f"up to {end:.6g} s")
    grid = start + np.arange(cycles * GRID) / (GRID * f)
    uniform = np.interp(grid, time, values)
    return float(2 * np.abs(np.fft.rfft(uniform - uniform.mean())[cycles]) / len(grid))


def settled_tone(time, values, f):
    """Amplitude at f over the last cycles, which must match the cycles before them."""
    last = tone(time, values, f)
    before = tone(time, values, f, end=np.asarray(time, dtype=float)[-1] - CYCLES / f)
    if before <= 0 or abs(last / before - 1) > SETTLE_TOLERANCE:
        raise MeasureError(f"the tone at {f:.6g} Hz is not settled ({before:.6g} V then {last:.6g} V)")
    return last


def compression_input(levels, gains_db, reference_db, drop=COMPRESSION_DB):
    """Input level at which the gain first falls drop dB under the reference."""
    levels = np.asarray(levels, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if len(levels) != len(gains_db) or len(levels) < 2:
        raise MeasureError("levels and gains differ in length or are too few")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains_db)) and np.isfinite(reference_db)):
        raise MeasureError("a level or gain is not finite")
    if np.any(levels <= 0) or np.any(np.diff(levels) <= 0):
        raise MeasureError("levels must be positive and rising")

    loss = reference_db - gains_db
    beyond = np.flatnonzero(loss >= drop)
    if len(beyond) == 0:
        raise MeasureError(f"the gain falls at most {loss.max():.3g} dB up to {levels[-1]:.4g}, "
                           f"short of {drop:g} dB of compression")
    i = int(beyond[0])
    if i == 0:
        raise MeasureError(f"the gain is already {loss[0]:.3g} dB down at the lowest level {levels[0]:.4g}")
    # loss grows as a power of the level, so it is interpolated in log-log where both points allow it
    if loss[i - 1] > 0:
        fraction = np.log(drop / loss[i - 1]) / np.log(loss[i] / loss[i - 1])
    else:
        fraction = (drop - loss[i - 1]) / (loss[i] - loss[i - 1])
    low, high = np.log(levels[i - 1]), np.log(levels[i])
    return float(np.exp(low + fraction * (high - low)))


def compressed_output_rms(input_vpp, reference_db, drop=COMPRESSION_DB):
    """Rms output of a sine of input_vpp with the gain drop dB under the reference."""
    return float(input_vpp / (2 * np.sqrt(2)) * 10 ** ((reference_db - drop) / 20))


def envelope(time, values, rate):
    """Uniform grid at rate and the Hilbert envelope of the record about its level at the start.

    The level at the start is the tap's rest, because every record begins faded in.
    """
    time, values = _record(time, values)
    count = int(np.floor((time[-1] - time[0]) * rate + 1e-6)) + 1
    if count < MIN_ENVELOPE_SAMPLES:
        raise MeasureError(f"{count} samples at {rate:.6g} Hz, at least {MIN_ENVELOPE_SAMPLES} needed")
    grid = time[0] + np.arange(count) / rate
    uniform = np.interp(grid, time, values)
    return grid, np.abs(signal.hilbert(uniform - uniform[0]))


def block_means(values, size):
    count = len(values) // size
    return np.asarray(values[:count * size]).reshape(count, size).mean(axis=1)


def read_noise_total(path):
    """onoise_total from a file that ngspice's print wrote, in V rms."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    match = re.fullmatch(r"\s*onoise_total\s*=\s*(\S+)\s*", text)
    try:
        value = float(match.group(1)) if match else float("nan")
    except ValueError:
        value = float("nan")
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{path}: no positive onoise_total in {text.strip()[:60]!r}")
    return value


# decks

def taps():
    return range(1, SECTIONS + 1)


def model_transient(folder, name, title, header, params, sources, vectors, step, stop):
    """A transient of the model cascade on the given input sources, sampled every step."""
    lines, pre = model_lines(params, OSDI.resolve())
    lines = [f'.include "{header}"', ".options interp", *lines, *sources, f"rsig vsig vin {SOURCE_OHMS}"]
    return run_transient(folder, name, title, lines, vectors, step, stop, pre=pre)


def sine(vcm, vpp, f):
    return f"vsig vsig 0 dc {number(vcm)} sin({number(vcm)} {number(vpp / 2)} {number(f)})"


def model_tone(folder, header, params, vcm, tap, f, vpp):
    time, found = model_transient(folder, "tone", f"hohtap records: model cascade, tap {tap} at {number(f)} Hz",
                                  header, params, [sine(vcm, vpp, f)], [f"v(vtap{tap})"],
                                  1 / (STEPS_PER_CYCLE * f), RUN_CYCLES / f)
    (values,) = require(found, [f"vtap{tap}"], "tone.data")
    return time, values


def transistor_tone(folder, includes, tap, f, vpp):
    title = f"hohtap records: transistor cascade, tap {tap} at {number(f)} Hz"
    time, found = run_transient(folder, "spot_tone", title,
                                [*includes, f"vsig vsig 0 dc {{vcm}} sin({{vcm}} {number(vpp / 2)} {number(f)})"],
                                [f"v(vtap{tap})"], 1 / (STEPS_PER_CYCLE * f), RUN_CYCLES / f)
    (values,) = require(found, [f"vtap{tap}"], "spot_tone.data")
    return time, values


def transistor_noise(folder, includes):
    """Integrated output noise of every tap from 100 Hz to 10 kHz, transistor cascade, in V rms."""
    control = []
    for k in taps():
        control += [f"noise v(vtap{k}) vsig {NOISE_SWEEP}", f"print onoise_total > noise{k}.txt"]
    # klu breaks .noise, so the sparse solver is forced
    lines = [*includes, "vsig vsig 0 dc {vcm} ac 1", ".options sparse"]
    run_control(folder, "noise", "hohtap records: transistor cascade noise at every tap", lines, control,
                [f"noise{k}.txt" for k in taps()])
    return np.array([read_noise_total(Path(folder) / f"noise{k}.txt") for k in taps()])


# records

def section_source(netlist):
    head = Path(netlist).read_text()[:2000]
    return "extracted" if re.search(r"hohtap_section\w*, extracted", head) else "schematic"


def model_start(folder, header, netlist):
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing; 'make model' compiles it")
    params, vcm, _, _ = extract(folder, header, netlist)
    freq, responses = run_model_cascade(folder, header, params, OSDI.resolve(), vcm)
    peaks = [response_peak(freq, response) for response in responses]
    return params, vcm, peaks


def tap_tone(time, values, f, vpp):
    amplitude = settled_tone(time, values, f)
    return 20 * np.log10(2 * amplitude / vpp), thd(time, values, f)


def compression(folder, header, netlist, record):
    params, vcm, peaks = model_start(folder, header, netlist)
    levels = LEVELS_MVPP * 1e-3
    gains = np.empty((SECTIONS, len(levels)))
    distortion = np.empty((SECTIONS, len(levels)))
    for k in taps():
        f = peaks[k - 1][0]
        for j, vpp in enumerate(levels):
            time, values = model_tone(folder, header, params, vcm, k, f, vpp)
            try:
                gains[k - 1, j], distortion[k - 1, j] = tap_tone(time, values, f, vpp)
            except MeasureError as error:
                raise MeasureError(f"tap {k} at {1e3 * vpp:.4g} mVpp: {error}") from None

    includes = deck_includes(header, netlist)
    noise = transistor_noise(folder, includes)

    rows, failures = [], []
    spot_index = int(np.argmin(np.abs(LEVELS_MVPP - SPOT_MVPP)))
    for k in taps():
        f, peak_db = peaks[k - 1]
        row = {"tap": k, "fpeak_hz": f, "gain_db": peak_db, "noise_uvrms": 1e6 * noise[k - 1],
               "thd_60mvpp_pct": distortion[k - 1, spot_index]}
        try:
            vpp = compression_input(levels, gains[k - 1], peak_db)
        except MeasureError as error:
            failures.append(f"tap {k}: {error}")
        else:
            output = compressed_output_rms(vpp, peak_db)
            row.update(p1db_mvpp=1e3 * vpp, p1db_out_mvrms=1e3 * output,
                       range_db=20 * np.log10(output / noise[k - 1]))
        rows.append(row)

    # one tap rerun on the transistor cascade at 60 mVpp and at the level nearest its compression
    f = peaks[SPOT_TAP - 1][0]
    spot_levels = {"thd_row": SPOT_MVPP}
    if "p1db_mvpp" in rows[SPOT_TAP - 1]:
        nearest = np.argmin(np.abs(np.log(LEVELS_MVPP / rows[SPOT_TAP - 1]["p1db_mvpp"])))
        spot_levels["compression"] = float(LEVELS_MVPP[nearest])
    spots = []
    for name, mvpp in spot_levels.items():
        j = int(np.argmin(np.abs(LEVELS_MVPP - mvpp)))
        time, values = transistor_tone(folder, includes, SPOT_TAP, f, 1e-3 * mvpp)
        try:
            gain, distorted = tap_tone(time, values, f, 1e-3 * mvpp)
        except MeasureError as error:
            raise MeasureError(f"transistor cascade, tap {SPOT_TAP} at {mvpp:.4g} mVpp: {error}") from None
        spots.append({"name": name, "tap": SPOT_TAP, "fpeak_hz": f, "mvpp": mvpp,
                      "model_gain_db": gains[SPOT_TAP - 1, j], "transistor_gain_db": gain,
                      "model_thd_pct": distortion[SPOT_TAP - 1, j], "transistor_thd_pct": distorted})

    table = [(k, level, gains[k - 1, j], distortion[k - 1, j])
             for k in taps() for j, level in enumerate(LEVELS_MVPP)]
    np.savetxt(Path(folder) / "compression.csv", np.array(table), delimiter=",", fmt="%.6g",
               header="tap,input_mvpp,gain_db,thd_pct")

    picture = f"compression_{record['corner']}.png"
    plot_compression(Path(folder) / picture, LEVELS_MVPP, gains, distortion, peaks, record)
    record.update(levels_mvpp=LEVELS_MVPP.tolist(), gain_db=gains.tolist(), thd_pct=distortion.tolist(),
                  taps=rows, spots=spots, pictures=[picture], failures=failures)

    figures = []
    for row in rows:
        k = row["tap"]
        figures += [(f"fpeak{k}_hz", row["fpeak_hz"]), (f"gain{k}_db", row["gain_db"]),
                    (f"noise{k}_uvrms", row["noise_uvrms"]), (f"thd{k}_60mvpp_pct", row["thd_60mvpp_pct"])]
        if "p1db_mvpp" in row:
            figures += [(f"p1db{k}_mvpp", row["p1db_mvpp"]), (f"p1db_out{k}_mvrms", row["p1db_out_mvrms"]),
                        (f"range{k}_db", row["range_db"])]
    for spot in spots:
        name = f"spot_{spot['name']}"
        figures += [(f"{name}_mvpp", spot["mvpp"]),
                    (f"{name}_gain_err_db", spot["model_gain_db"] - spot["transistor_gain_db"]),
                    (f"{name}_thd_model_pct", spot["model_thd_pct"]),
                    (f"{name}_thd_transistor_pct", spot["transistor_thd_pct"])]
    return figures


def tap_envelopes(time, found, rate):
    pairs = [envelope(time, trace, rate) for trace in require(found, [f"vtap{k}" for k in taps()], "taps")]
    return pairs[0][0], np.array([values for _, values in pairs])


def long_run(folder, name, header, params, vcm, time, source):
    vectors = [f"v(vtap{k})" for k in taps()]
    sources = pwl_lines("vsig", "vsig", time, vcm + source)
    found_time, found = model_transient(folder, name, f"hohtap records: model cascade, {name}", header, params,
                                        sources, vectors, 1 / RATE, time[-1])
    return tap_envelopes(found_time, found, RATE)


def stretch(f):
    """The chirp from f / STRETCH_SPAN to f * STRETCH_SPAN, faded and started from time 0."""
    start, stop = chirp_time(f / STRETCH_SPAN), chirp_time(f * STRETCH_SPAN)
    if start < 0 or stop > DURATION:
        raise MeasureError(f"the stretch around {f:.4g} Hz leaves the chirp")
    time = np.arange(int(round((stop - start) * STRETCH_RATE)) + 1) / STRETCH_RATE
    values = 0.5e-3 * CHIRP_MVPP[-1] * signal.chirp(time + start, CHIRP_HZ[0], DURATION, CHIRP_HZ[1],
                                                    method="logarithmic", phi=-90)
    return time, values * faded(time, time[-1])


def stretch_peaks(folder, header, netlist, params, vcm, f):
    time, source = stretch(f)
    vector = f"v(vtap{STRETCH_TAP})"
    step = 1 / STRETCH_RATE

    model_time, found = model_transient(folder, "stretch_model", "hohtap records: model cascade, chirp stretch",
                                        header, params, pwl_lines("vsig", "vsig", time, vcm + source), [vector],
                                        step, time[-1])
    (model,) = require(found, [f"vtap{STRETCH_TAP}"], "stretch_model.data")

    includes = deck_includes(header, netlist)
    lines = [*includes, *pwl_lines("vchirp", "vchirp", time, source), "vsig vsig vchirp dc {vcm}"]
    transistor_time, found = run_transient(folder, "stretch_transistor",
                                           "hohtap records: transistor cascade, chirp stretch", lines, [vector],
                                           step, time[-1])
    (transistor,) = require(found, [f"vtap{STRETCH_TAP}"], "stretch_transistor.data")

    _, model_envelope = envelope(model_time, model, STRETCH_RATE)
    _, transistor_envelope = envelope(transistor_time, transistor, STRETCH_RATE)
    return {"tap": STRETCH_TAP, "from_hz": f / STRETCH_SPAN, "to_hz": f * STRETCH_SPAN, "mvpp": CHIRP_MVPP[-1],
            "model_mv": 1e3 * model_envelope.max(), "transistor_mv": 1e3 * transistor_envelope.max()}


def envelopes(folder, header, netlist, record):
    params, vcm, peaks = model_start(folder, header, netlist)

    time = np.arange(int(round(RATE * DURATION)) + 1) / RATE
    chirps = []
    for mvpp in CHIRP_MVPP:
        grid, values = long_run(folder, f"chirp_{mvpp:g}mvpp", header, params, vcm, time,
                                log_chirp(time, 0.5e-3 * mvpp))
        chirps.append(values)
    _, speech = speech_like(0.5e-3 * SPEECH_MVPP)
    _, speech_envelopes = long_run(folder, "speech", header, params, vcm, time, speech)

    rows = []
    for k in taps():
        row = {"tap": k, "fpeak_hz": peaks[k - 1][0], "gain_db": peaks[k - 1][1],
               "speech_peak_mv": 1e3 * speech_envelopes[k - 1].max()}
        for mvpp, values in zip(CHIRP_MVPP, chirps):
            at = int(np.argmax(values[k - 1]))
            row[f"chirp_{mvpp:g}mvpp"] = {"peak_mv": 1e3 * values[k - 1, at], "peak_s": grid[at],
                                         "hz_at_peak": float(chirp_frequency(grid[at]))}
        rows.append(row)
    # the stretch is centred where the larger chirp peaks, which compression moves well under the ac peak
    spot = stretch_peaks(folder, header, netlist, params, vcm,
                         rows[STRETCH_TAP - 1][f"chirp_{CHIRP_MVPP[-1]:g}mvpp"]["hz_at_peak"])

    size = int(round(DISPLAY_BLOCK * RATE))
    display = {"time": block_means(grid, size),
               "chirps": [np.array([block_means(e, size) for e in values]) for values in chirps],
               "speech": np.array([block_means(e, size) for e in speech_envelopes]), "speech_input": speech}

    # the speech picture averages over pitch periods
    size = int(round(SPEECH_BLOCK * RATE))
    display["speech_time"] = block_means(grid, size)
    display["speech_image"] = np.array([block_means(e, size) for e in speech_envelopes])
    pictures = [f"chirp_{record['corner']}.png", f"speech_{record['corner']}.png"]
    plot_chirp(Path(folder) / pictures[0], display, record)
    plot_speech(Path(folder) / pictures[1], time, display, record)
    columns = np.column_stack([display["time"], *(1e3 * values.T for values in display["chirps"]),
                               1e3 * display["speech"].T])
    names = ["time_s", *(f"chirp{mvpp:g}_tap{k}_mv" for mvpp in CHIRP_MVPP for k in taps()),
             *(f"speech_tap{k}_mv" for k in taps())]
    np.savetxt(Path(folder) / "envelopes.csv", columns, delimiter=",", fmt="%.6g", header=",".join(names))
    record.update(taps=rows, spots=[spot], pictures=pictures, failures=[], chirp_mvpp=list(CHIRP_MVPP),
                  speech_mvpp=SPEECH_MVPP, speech_seed=SPEECH_SEED)

    figures = []
    for row in rows:
        k = row["tap"]
        for mvpp in CHIRP_MVPP:
            chirp = row[f"chirp_{mvpp:g}mvpp"]
            figures += [(f"chirp{mvpp:g}_peak{k}_mv", chirp["peak_mv"]),
                        (f"chirp{mvpp:g}_hz_at_peak{k}", chirp["hz_at_peak"])]
        figures.append((f"speech_peak{k}_mv", row["speech_peak_mv"]))
    figures += [(f"spot_tap{STRETCH_TAP}_model_mv", spot["model_mv"]),
                (f"spot_tap{STRETCH_TAP}_transistor_mv", spot["transistor_mv"]),
                (f"spot_tap{STRETCH_TAP}_err_db", 20 * np.log10(spot["model_mv"] / spot["transistor_mv"]))]
    return figures


# pictures

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def _title(record, what):
    return f"{what}, Verilog-A model at {record['corner']}"


def plot_compression(path, levels_mvpp, gains, distortion, peaks, record):
    pyplot = _pyplot()
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.4), dpi=90)
    for k in taps():
        left.semilogx(levels_mvpp, gains[k - 1] - peaks[k - 1][1], marker=".", label=f"tap {k}")
        right.loglog(levels_mvpp, distortion[k - 1], marker=".")
    left.axhline(-COMPRESSION_DB, color="grey", linewidth=0.8, linestyle="--")
    left.set_xlabel("input (mVpp)")
    left.set_ylabel("gain over small-signal (dB)")
    right.set_xlabel("input (mVpp)")
    right.set_ylabel("THD, harmonics 2 to 9 (%)")
    left.legend(fontsize=7, ncol=2)
    for axes in (left, right):
        axes.grid(True, which="both", linewidth=0.3)
    figure.suptitle(_title(record, "Each tap at its peak frequency"), fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_chirp(path, display, record):
    pyplot = _pyplot()
    figure, panels = pyplot.subplots(len(CHIRP_MVPP), 1, figsize=(8, 5.6), dpi=90, sharex=True)
    for axes, mvpp, values in zip(panels, CHIRP_MVPP, display["chirps"]):
        for k in taps():
            axes.plot(display["time"], 1e3 * values[k - 1], linewidth=0.8, label=f"tap {k}")
        axes.set_ylabel("envelope (mV)")
        axes.set_title(f"{mvpp:g} mVpp", fontsize=9)
        axes.grid(True, linewidth=0.3)
    panels[0].legend(fontsize=7, ncol=2)
    panels[-1].set_xlabel("time (s)")
    top = panels[0].secondary_xaxis("top", functions=(lambda t: chirp_frequency(np.clip(t, 0, None)),
                                                       lambda f: chirp_time(np.clip(f, 1e-3, None))))
    top.set_xscale("log")
    top.set_xlabel("chirp frequency (Hz)")
    figure.suptitle(_title(record, "Tap envelopes under a log chirp"), fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_speech(path, time, display, record):
    pyplot = _pyplot()
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(8, 4.4), dpi=90, sharex=True,
                                             gridspec_kw={"height_ratios": [1, 2]})
    every = max(1, len(time) // 20000)
    upper.plot(time[::every], 1e3 * display["speech_input"][::every], linewidth=0.4, color="black")
    upper.set_ylabel("input (mV)")
    level = 20 * np.log10(np.maximum(display["speech_image"], 1e-6) / 1e-3)
    edges = [display["speech_time"][0] - SPEECH_BLOCK / 2, display["speech_time"][-1] + SPEECH_BLOCK / 2]
    image = lower.imshow(level, aspect="auto", origin="lower", cmap="magma", vmin=level.max() - 30,
                         extent=[*edges, 0.5, SECTIONS + 0.5])
    lower.set_yticks(list(taps()))
    lower.set_ylabel("tap")
    lower.set_xlabel("time (s)")
    figure.colorbar(image, ax=[upper, lower], label="envelope (dB re 1 mV)")
    figure.suptitle(_title(record, f"Tap envelopes under a speech-like input of {SPEECH_MVPP / 2:g} mV peak"),
                    fontsize=10)
    figure.savefig(path)
    pyplot.close(figure)


RECORDS = {"compression": compression, "envelopes": envelopes}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in RECORDS:
        print(f"usage: python3 -m hohtap.records {{{','.join(RECORDS)}}}", file=sys.stderr)
        return 2
    name = argv[0]
    record = {"record": name, "source": SOURCE}
    try:
        header, netlist, folder, corner = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                                      "SIGNOFF_CORNER")
        Path(folder).mkdir(parents=True, exist_ok=True)
        record.update(corner=corner, process=os.environ.get("SIGNOFF_PROCESS", ""),
                      vdd=os.environ.get("SIGNOFF_VDD", ""), temp=os.environ.get("SIGNOFF_TEMP", ""),
                      section=section_source(netlist))
        figures = RECORDS[name](folder, header, netlist, record)
        record["figures"] = [[figure, float(value)] for figure, value in figures]
        (Path(folder) / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    except MeasureError as error:
        print(f"{PROGRAM} {name}: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {number(value)}")
    if record["failures"]:
        print(f"{PROGRAM} {name}: {'; '.join(record['failures'])}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
