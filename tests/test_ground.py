import numpy as np
import pytest

from hohtap.ground import RIPPLE_PERIOD, cascade_step_fit, fit_step, period_means
from hohtap.linear import nominal_fns, simulate
from hohtap.spice import MeasureError, ground_settings

STEP = 100e-9
FNS = 0.9 * nominal_fns()
QS = np.array([3.1, 2.5, 2.9, 2.6, 3.2, 2.7, 3.0, 2.4])
START = 0.3e-3


def smooth_step(time, start=START, amplitude=1e-3, rise=20e-6):
    return amplitude * np.clip((time - start) / rise, 0.0, 1.0)


def ripple(time, amplitude):
    return amplitude * np.sin(2 * np.pi * time / RIPPLE_PERIOD)


def cascade_record(stop=5e-3, qs=QS, rectified=0.0):
    # every vector carries a 1 MHz ripple of its own, and a rectified offset
    # that starts with the ripple enters each section's input
    time = STEP * np.arange(int(round(stop / STEP)) + 1)
    vin = smooth_step(time)
    vectors = [vin]
    for k in range(len(FNS)):
        source = vectors[-1] + rectified * (k + 1) * 1e-2
        vectors.append(simulate([FNS[k]], [qs[k]], [0.995], STEP, source)[0])
    vectors = np.array(vectors) + 1.14
    vectors[0] += ripple(time, 5e-3)
    vectors[1:] += ripple(time + 0.2e-6, 20e-6)
    return time, vectors[0], vectors[1:]


# period means

def test_means_remove_the_ripple():
    # the simulator's 100 ns steps, with a few breakpoints between them
    generator = np.random.default_rng(3)
    time = np.sort(np.concatenate([STEP * np.arange(10001), generator.uniform(0, 1e-3, 40)]))
    signal = 1.2 + 100.0 * time + ripple(time, 5e-3) + ripple(2 * time + 0.1e-6, 1e-3)
    centres, means = period_means(time, signal, RIPPLE_PERIOD)
    assert len(centres) == int(time[-1] / RIPPLE_PERIOD)
    assert centres[0] == pytest.approx(0.45e-6)
    assert means[0] == pytest.approx(1.2 + 100.0 * centres, abs=1e-6)


def test_means_of_a_square_wave():
    time = np.arange(4001) * 1e-9
    signal = np.where(time % 2e-6 < 1e-6 - 1e-12, 1.0, -1.0)
    _, means = period_means(time, signal, 2e-6)
    assert means[0] == pytest.approx(0.0, abs=1e-9)
    _, means = period_means(time, signal, 1e-6)
    assert means[0][:3] == pytest.approx([1.0, -1.0, 1.0], abs=1e-9)


@pytest.mark.parametrize("garble, message", [
    (lambda time, signal: (time[::4], signal[::4]), "too coarse"),
    (lambda time, signal: (time, np.where(time > 1e-6, np.nan, signal)), "not finite"),
    (lambda time, signal: (time[::-1], signal), "does not increase"),
    (lambda time, signal: (time[:15], signal[:15]), "fewer than two periods"),
    (lambda time, signal: (time, signal[:-1]), "samples against"),
])
def test_garbled_record_fails(garble, message):
    time = np.arange(101) * STEP
    with pytest.raises(MeasureError, match=message):
        period_means(*garble(time, 1.0 + ripple(time, 1e-3)), RIPPLE_PERIOD)


# one section

def section_record(fn=3000.0, q=3.1, gain=0.98, offset=0.0, stop=3e-3):
    time = RIPPLE_PERIOD * np.arange(int(round(stop / RIPPLE_PERIOD)))
    source = smooth_step(time)
    output = simulate([fn], [q], [gain], RIPPLE_PERIOD, source + offset)[0]
    return source, output


def test_section_fit_known_answer():
    source, output = section_record(offset=-4e-5)
    fn, q, gain, offset, residual = fit_step(RIPPLE_PERIOD, source, output, fn_guess=4000.0)
    assert fn == pytest.approx(3000.0, rel=2e-3)
    assert q == pytest.approx(3.1, rel=5e-3)
    assert gain == pytest.approx(0.98, rel=2e-3)
    assert offset / gain == pytest.approx(-4e-5, rel=0.02)
    assert residual < 1e-3


@pytest.mark.parametrize("q", [1.4, 2.8, 5.6])
def test_section_fit_follows_q(q):
    source, output = section_record(q=q)
    assert fit_step(RIPPLE_PERIOD, source, output, fn_guess=3500.0)[1] == pytest.approx(q, rel=5e-3)


def test_inverted_section_fails():
    source, output = section_record()
    with pytest.raises(MeasureError):
        fit_step(RIPPLE_PERIOD, source, -output, fn_guess=3000.0)


def test_third_order_response_fails():
    source, output = section_record()
    time = RIPPLE_PERIOD * np.arange(len(output))
    output = simulate([3000.0], [3.1], [1.0], RIPPLE_PERIOD, output)[0]
    output = output + 0.05 * np.sin(2 * np.pi * 9000.0 * time) * (time > START)
    with pytest.raises(MeasureError, match="rms error"):
        fit_step(RIPPLE_PERIOD, source, output, fn_guess=3000.0)


def test_flat_source_fails():
    source, output = section_record()
    with pytest.raises(MeasureError, match="never moves"):
        fit_step(RIPPLE_PERIOD, np.zeros_like(source), output, fn_guess=3000.0)


# the cascade under ripple

def test_cascade_fit_known_answer():
    time, vin, taps = cascade_record(rectified=5e-5)
    fns, qs = cascade_step_fit(time, vin, taps, START)
    assert fns == pytest.approx(FNS, rel=5e-3)
    assert qs == pytest.approx(QS, rel=1e-2)
    assert qs.mean() == pytest.approx(QS.mean(), rel=3e-3)


def test_cascade_fit_keeps_the_order_of_sections():
    time, vin, taps = cascade_record(qs=QS[::-1])
    _, qs = cascade_step_fit(time, vin, taps, START)
    assert qs == pytest.approx(QS[::-1], rel=1e-2)


def test_short_record_fails():
    time, vin, taps = cascade_record(stop=3e-3)
    with pytest.raises(MeasureError, match="record ends"):
        cascade_step_fit(time, vin, taps, START)


def test_missing_tap_fails():
    time, vin, taps = cascade_record(stop=1e-3)
    with pytest.raises(MeasureError, match="7 taps"):
        cascade_step_fit(time, vin, taps[:7], START)


def test_step_outside_the_record_fails():
    time, vin, taps = cascade_record(stop=1e-3)
    with pytest.raises(MeasureError, match="outside the record"):
        cascade_step_fit(time, vin, taps, 2e-3)


def test_garbled_tap_fails():
    time, vin, taps = cascade_record(stop=1e-3)
    taps[4, 500] = np.inf
    with pytest.raises(MeasureError, match="not finite"):
        cascade_step_fit(time, vin, taps, START)


# settings from a row

def test_ground_settings(monkeypatch):
    monkeypatch.delenv("SIGNOFF_GROUND_DC", raising=False)
    monkeypatch.setenv("SIGNOFF_GROUND_RIPPLE", "0.01")
    assert ground_settings() == {"ground_dc": 0.0, "ground_ripple": 0.01}
    monkeypatch.setenv("SIGNOFF_GROUND_DC", "-0.01")
    assert ground_settings()["ground_dc"] == -0.01
    for bad in ["ten", "nan", ""]:
        monkeypatch.setenv("SIGNOFF_GROUND_DC", bad)
        with pytest.raises(MeasureError):
            ground_settings()
