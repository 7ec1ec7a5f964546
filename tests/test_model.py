"""Known answers and bad inputs for the timing model in model/spad_timing."""
import math
import pathlib
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from spad_timing import (Comparator, RecordError, Transimpedance, crossing,  # noqa: E402
                         fit_transimpedance, integrated_noise, jitter, read_table, threshold)
from spad_timing.output_stage import OutputStage  # noqa: E402
from spad_timing.summary import spread, worst  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def noise_case(name):
    table = read_table(CASES / name, ["frequency", "onoise_spectrum"], rising="frequency")
    return integrated_noise(table["frequency"], table["onoise_spectrum"])


# jitter estimator

def test_flat_noise_integrates_to_known_rms():
    assert noise_case("noise_flat.txt") == pytest.approx(0.99950e-3, rel=1e-4)


def test_flicker_noise_integrates_to_known_rms():
    assert noise_case("noise_flicker.txt") == pytest.approx(0.83111e-3, rel=1e-4)


def test_jitter_is_noise_over_slope():
    # 0.9995 mV rms over 1 mV/ps
    assert jitter(noise_case("noise_flat.txt"), 1e9) == pytest.approx(0.9995e-12, rel=1e-4)


def test_jitter_refuses_a_falling_slope():
    with pytest.raises(ValueError, match="not rising"):
        jitter(1e-3, -1e9)


@pytest.mark.parametrize("case, message", [
    ("noise_power_unit.txt", "not in V/sqrt"),
    ("noise_truncated.txt", "truncated"),
    ("noise_nan.txt", "NaN"),
    ("noise_cut_row.txt", "truncated or garbled"),
    ("noise_empty.txt", "empty"),
    ("noise_garbled.txt", "not a number"),
    ("noise_missing.txt", "no such file"),
])
def test_bad_noise_record_fails(case, message):
    with pytest.raises(RecordError, match=message):
        noise_case(case)


def test_missing_column_fails():
    with pytest.raises(RecordError, match="no column"):
        read_table(CASES / "noise_flat.txt", ["frequency", "inoise_spectrum"])


# crossings

def test_rising_crossing_is_found():
    table = read_table(CASES / "wave_rise_fall.txt", ["time", "input"], rising="time")
    assert crossing(table["time"], table["input"]) == pytest.approx(100e-12, abs=1e-15)


def test_falling_crossing_where_a_rising_one_is_due_fails():
    table = read_table(CASES / "wave_rise_fall.txt", ["time", "input"], rising="time")
    with pytest.raises(RecordError, match="falls through"):
        crossing(table["time"], table["input"], after=200e-12)


# transimpedance

def test_single_pole_ramp_matches_closed_form():
    # R / (1 + s tau) answers a 1 A/s ramp with R (t - tau (1 - exp(-t/tau)))
    resistance, tau = 600.0, 100e-12
    pole = Transimpedance(np.array([-1 / tau + 0j]), np.array([resistance / tau + 0j]), 0.0)
    time = np.linspace(0, 1e-9, 201)
    expected = resistance * (time - tau * (1 - np.exp(-time / tau)))
    assert np.allclose(pole.ramp(time), expected, rtol=1e-9, atol=1e-18)


def test_single_pole_event_settles_at_peak_times_resistance():
    resistance, tau = 600.0, 100e-12
    pole = Transimpedance(np.array([-1 / tau + 0j]), np.array([resistance / tau + 0j]), 0.0)
    assert pole.event(np.array([3e-9]), 2e-3, 0.5e-9)[0] == pytest.approx(1.2, rel=1e-9)


def test_fit_recovers_known_poles():
    # a pair at 1 GHz with damping 0.5, and a real pole at 5 GHz, 600 ohm at DC
    natural = 2 * np.pi * 1e9
    real = 2 * np.pi * 5e9
    frequency = np.logspace(6, 10.3, 200)
    s = 2j * np.pi * frequency
    z = 600 * natural ** 2 / (s ** 2 + natural * s + natural ** 2) * real / (s + real)
    fitted = fit_transimpedance(frequency, z, pairs=3)
    assert np.max(np.abs(fitted.at(frequency) - z)) < 1e-3 * 600
    poles = sorted(fitted.poles, key=abs)
    assert any(abs(p - (-natural / 2 + 1j * natural * math.sqrt(3) / 2)) < 1e-3 * natural
               for p in poles)
    assert any(abs(p + real) < 1e-3 * real for p in poles)


def test_fit_refuses_nan():
    frequency = np.logspace(6, 10, 100)
    z = 600 / (1 + 1j * frequency / 1e9)
    z[10] = np.nan
    with pytest.raises(RecordError, match="NaN"):
        fit_transimpedance(frequency, z)


# comparator

def test_comparator_matches_closed_form_step():
    # first stage gain 10, 100 ps; integrator 1e10 /s held at -1 V; input from -40 mV to +20 mV
    # at t = 0. y1 = gain (0.02 - 0.06 exp(-t/tau)) turns positive at tau ln 3, and from there
    # the integrator climbs by rate times the integral of y1 until it reaches zero at the edge
    gain, tau, rate = 10.0, 100e-12, 1e10
    comparator = Comparator(gain, tau, rate, 1.0, 50e-12)
    time = np.arange(0, 3e-9, 0.1e-12)
    wave = np.where(time < 1e-12, -0.04, 0.02)
    edge = comparator.edges(time, wave[None, :])[0]

    def integral(t):
        return gain * (0.02 * t + 0.06 * tau * math.exp(-t / tau))

    turn = tau * math.log(3)
    answer = brentq(lambda t: -1 + rate * (integral(t) - integral(turn)), turn, 3e-9)
    assert edge == pytest.approx(1e-12 + answer + 50e-12, abs=0.5e-12)


def test_comparator_reports_no_edge_below_threshold():
    comparator = Comparator(10.0, 100e-12, 1e10, 1.0, 50e-12)
    time = np.arange(0, 1e-9, 1e-12)
    assert np.isnan(comparator.edges(time, np.full((1, len(time)), -0.01))[0])


# output stage

def test_output_stage_pole_is_first_order():
    front = np.linspace(0, 1, 11)
    stage = OutputStage(front, 2 * front, 50e-12)
    time = np.arange(0, 500e-12, 0.5e-12)
    wave = np.where(time > 0, 0.5, 0.0)
    response = stage.respond(time, wave[None, :])[0]
    expected = 1.0 * (1 - np.exp(-(time - 0.5e-12) / 50e-12))
    assert np.allclose(response[1:], expected[1:], atol=2e-3)


# thresholds and worst cases

def test_threshold_is_share_of_idle_drop():
    assert threshold(0, 0.25) == pytest.approx(0.04)
    assert threshold(15, 0.25) == pytest.approx(0.19)
    with pytest.raises(ValueError):
        threshold(16, 0.25)


@pytest.mark.parametrize("figures, expected", [
    ({"2ma": 2.1, "10ma": 1.4}, ("2ma", 2.1)),
    ({"10ma": 1.4, "2ma": 2.1}, ("2ma", 2.1)),
    ({"tt": -3.0, "ss_hot": 5.0}, ("ss_hot", 5.0)),
    ({"ss_hot": 5.0, "tt": -3.0}, ("ss_hot", 5.0)),
])
def test_worst_picks_the_largest_in_either_order(figures, expected):
    assert worst(figures) == expected


def test_worst_takes_nan_as_worst():
    name, value = worst({"tt": 3.0, "ss_hot": float("nan")})
    assert name == "ss_hot" and math.isnan(value)


@pytest.mark.parametrize("first, second", [(560e-12, 470e-12), (470e-12, 560e-12)])
def test_spread_in_either_order(first, second):
    assert spread(first, second) == pytest.approx(90e-12)
