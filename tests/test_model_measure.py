"""Tests of the model's measurements."""

import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
from measure import (MeasureError, all_pole_response, fit_all_pole, natural_hz_and_damping,  # noqa: E402
                     pole_hz, read_complex_table, read_samples, read_values, tone, worst_wander)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
FREQUENCIES = numpy.logspace(6, 9, 60)


def test_second_order_fit_recovers_gain_and_poles():
    print("fitting a known pair of complex poles")
    omega = 2 * math.pi * 800e6
    response = all_pole_response(FREQUENCIES, -5800.0, [2 * 0.5 / omega, 1 / omega ** 2])
    gain, coefficients = fit_all_pole(FREQUENCIES, response, 2)
    f0, zeta = natural_hz_and_damping(coefficients)
    assert gain == pytest.approx(-5800.0, rel=1e-6)
    assert f0 == pytest.approx(800e6, rel=1e-6)
    assert zeta == pytest.approx(0.5, rel=1e-6)


def test_first_order_fit_keeps_sign_and_pole():
    print("fitting a known inverting single pole")
    response = all_pole_response(FREQUENCIES, -0.8, [1 / (2 * math.pi * 450e6)])
    gain, coefficients = fit_all_pole(FREQUENCIES, response, 1)
    assert gain == pytest.approx(-0.8, rel=1e-6)
    assert pole_hz(coefficients) == pytest.approx(450e6, rel=1e-6)


def test_unstable_fit_is_refused():
    print("refusing a right-half-plane pole")
    response = 1 / (1 - 2j * math.pi * FREQUENCIES / 100e6)
    _, coefficients = fit_all_pole(FREQUENCIES, response, 1)
    with pytest.raises(MeasureError):
        pole_hz(coefficients)


def test_tone_amplitude_and_phase():
    print("measuring a 10 MHz tone on an offset and a drift")
    times = numpy.arange(0, 2e-6, 50e-12)
    values = 0.3 + 1e3 * times + 0.0187 * numpy.cos(2 * math.pi * 10e6 * times - 0.4)
    amplitude, phase = tone(times, values, 10e6)
    assert amplitude == pytest.approx(0.0187, rel=1e-6)
    assert phase == pytest.approx(-0.4, abs=1e-6)


def test_tone_needs_two_periods():
    print("refusing a record shorter than two periods")
    times = numpy.arange(0, 150e-9, 1e-9)
    with pytest.raises(MeasureError):
        tone(times, numpy.sin(2 * math.pi * 10e6 * times), 10e6)


def test_wander_finds_the_drooping_run():
    print("finding the worst droop among runs of ones and zeros")
    settled = [1, 0] * 10
    bits = settled + [1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1]
    levels = numpy.array(bits, dtype=float)
    levels[20:24] -= [0.0, 0.02, 0.04, 0.06]
    levels[24:30] += [0.0, 0.02, 0.04, 0.06, 0.08, 0.10]
    droop, start = worst_wander(levels, bits)
    assert droop == pytest.approx(10.0, rel=1e-9)
    assert start == 24


def test_wander_picks_the_worst_in_either_order():
    print("taking the larger droop whichever run comes first")
    settled = [1, 0] * 10
    bits = settled + [1, 1, 1, 0, 0, 0, 1]
    first = numpy.array(bits, dtype=float)
    first[20:23] -= [0.0, 0.03, 0.06]
    first[23:26] += [0.0, 0.01, 0.02]
    second = numpy.array(bits, dtype=float)
    second[20:23] -= [0.0, 0.01, 0.02]
    second[23:26] += [0.0, 0.03, 0.06]
    assert worst_wander(first, bits) == (pytest.approx(6.0), 20)
    assert worst_wander(second, bits) == (pytest.approx(6.0), 23)


def test_wander_rejects_an_inverted_swing():
    print("refusing ones that sit below the zeros")
    bits = [1, 0, 1, 0, 1, 0]
    with pytest.raises(MeasureError):
        worst_wander([-1.0 * b for b in bits], bits)


def test_values_are_read_and_garbled_values_fail():
    print("reading echoed values and refusing a garbled one")
    assert read_values("noise\nop_da = 1.13\nready_time          =  2.9e-07\n") == {
        "op_da": 1.13, "ready_time": 2.9e-07}
    with pytest.raises(MeasureError):
        read_values("op_da = 1.1x3\n")
    with pytest.raises(MeasureError):
        read_values("op_da = nan\n")


def test_tables_fail_when_missing_or_garbled():
    print("refusing missing, garbled and short tables")
    with pytest.raises(MeasureError):
        read_complex_table(os.path.join(CASES, "no_such_table.txt"), 1)
    with pytest.raises(MeasureError):
        read_complex_table(os.path.join(CASES, "model_table_garbled.txt"), 1)
    with pytest.raises(MeasureError):
        read_complex_table(os.path.join(CASES, "model_table_short_row.txt"), 1)
    with pytest.raises(MeasureError):
        read_samples(os.path.join(CASES, "model_samples_garbled.txt"), 2)
