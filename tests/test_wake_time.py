# Tests of the wake-up time measure

import math
import pathlib
import re
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "wake_time.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(SCRIPT.parent))
sys.path.insert(0, str(ROOT / "stim"))

import prbs7  # noqa: E402
import wake_time  # noqa: E402

BIT = 5e-9
STEP = 0.1e-9
ENABLE = 0.2e-6
END = 6.4e-6
SHORT_END = 3.6e-6
SWING = 0.1
WINDOW = 127 * BIT
PATTERN_MEAN = 0.5 * SWING / 127


def record(path, offset, gain, enable_at=ENABLE, falling=False, end=END, awake_until=None):
    """Write a wake record: PRBS7 scaled by gain(x) on offset(x), x the time after enable.

    With awake_until, the enable is also high from zero to awake_until, and the output there is the settled pattern.
    """
    bits = prbs7.prbs7()
    times = numpy.arange(0, end, STEP)
    levels = numpy.array(bits)[numpy.arange(len(times)) // round(BIT / STEP) % len(bits)] - 0.5
    after = numpy.clip(times - enable_at, 0, None)
    values = numpy.where(times < enable_at, -0.3, offset(after) + SWING * gain(after) * levels)
    enable = numpy.where(times < enable_at, 0.0, 1.8)
    if awake_until is not None:
        values = numpy.where(times < awake_until, SWING * levels, values)
        enable = numpy.where(times < awake_until, 1.8, enable)
    if falling:
        enable = 1.8 - enable
    numpy.savetxt(path, numpy.column_stack([times, values, enable]), fmt="%.6e")
    return path


def offset_settles(initial, tau, final=0.0):
    """Time after enable at which an offset decaying to final, averaged over one window, is 10 mV from zero."""
    smoothing = math.sinh(WINDOW / (2 * tau)) / (WINDOW / (2 * tau))
    level = final + PATTERN_MEAN
    return tau * math.log(abs(initial) * smoothing / (10e-3 - math.copysign(1, initial) * level))


def swing_settles(deficit, tau):
    """Time after enable at which a swing of 1 - deficit exp(-x/tau) comes within 1 dB of its end, from either side."""
    smoothing = math.sinh(WINDOW / (2 * tau)) / (WINDOW / (2 * tau))
    return tau * math.log(deficit * smoothing / (1 - 10 ** (-math.copysign(1, deficit) / 20)))


def stepped(decibels, until):
    """A swing decibels away from its end value up to until after enable, and at its end value after."""
    return lambda x: numpy.where(x < until, 10 ** (decibels / 20), 1.0)


def step_settles(decibels, until):
    """Centre of the first window whose swing, the time average of a stepped swing, is within 1 dB of the end."""
    step = 10 ** (decibels / 20) - 1
    limit = 10 ** (math.copysign(1, decibels) / 20) - 1
    return until + WINDOW / 2 - WINDOW * limit / step


def early_peak(x):
    """A swing that rises from half to a peak of 1.6 at 0.14 us after enable, then decays to 1 with 0.4 us."""
    return 1 + numpy.exp(-x / 0.4e-6) - 1.5 * numpy.exp(-x / 0.05e-6)


def drifting(decibels):
    """A swing that moves decibels in every pattern period from 1.5 us after enable."""
    return lambda x: 10 ** (decibels / 20 * numpy.clip(x - 1.5e-6, 0, None) / WINDOW)


def measure(path):
    times, values, enable = wake_time.read_record(str(path))
    return wake_time.wake_time(times, values, enable)


def run(path):
    return measure(path)[0]


def flat(x):
    return numpy.ones_like(x)


def plateaus(first, second):
    """Offset of first from 3.0 to 3.8 us after enable and second from 3.8 to 4.6 us, zero elsewhere."""
    return lambda x: numpy.where((x >= 3.0e-6) & (x < 3.8e-6), first,
                                 numpy.where((x >= 3.8e-6) & (x < 4.6e-6), second, 0.0))


def test_decaying_offset(tmp_path):
    path = record(tmp_path / "wake.txt", lambda x: 0.1 * numpy.exp(-x / 0.5e-6), lambda x: numpy.ones_like(x))
    assert run(path) == pytest.approx(offset_settles(0.1, 0.5e-6), abs=0.02e-6)


def test_negative_offset_takes_as_long(tmp_path):
    path = record(tmp_path / "wake.txt", lambda x: -0.1 * numpy.exp(-x / 0.5e-6), lambda x: numpy.ones_like(x))
    assert run(path) == pytest.approx(offset_settles(-0.1, 0.5e-6), abs=0.02e-6)


def test_offset_later_than_swing(tmp_path):
    path = record(tmp_path / "wake.txt", lambda x: 0.1 * numpy.exp(-x / 0.5e-6),
                  lambda x: 1 - 0.5 * numpy.exp(-x / 0.2e-6))
    assert run(path) == pytest.approx(offset_settles(0.1, 0.5e-6), abs=0.02e-6)


def test_swing_later_than_offset(tmp_path):
    path = record(tmp_path / "wake.txt", lambda x: 0.05 * numpy.exp(-x / 0.2e-6),
                  lambda x: 1 - 0.5 * numpy.exp(-x / 0.8e-6))
    assert run(path) == pytest.approx(swing_settles(0.5, 0.8e-6), abs=0.03e-6)


@pytest.mark.parametrize("decibels", [1.5, -1.5], ids=["overshoot", "undershoot"])
def test_swing_step_holds_the_wake_until_it_ends(tmp_path, decibels):
    path = record(tmp_path / "wake.txt", lambda x: 0.1 * numpy.exp(-x / 0.2e-6), stepped(decibels, 1.5e-6),
                  end=SHORT_END)
    assert offset_settles(0.1, 0.2e-6) < 0.6e-6
    assert run(path) == pytest.approx(step_settles(decibels, 1.5e-6), abs=2 * BIT)


def test_early_peak_settles_against_the_last_swing(tmp_path):
    path = record(tmp_path / "wake.txt", lambda x: numpy.zeros_like(x), early_peak, end=SHORT_END)
    assert run(path) == pytest.approx(swing_settles(-1.0, 0.4e-6), abs=BIT)


def test_offset_counts_from_zero_not_the_end(tmp_path):
    path = record(tmp_path / "wake.txt", lambda x: 0.005 + 0.1 * numpy.exp(-x / 0.5e-6), flat)
    assert run(path) == pytest.approx(offset_settles(0.1, 0.5e-6, 0.005), abs=0.02e-6)


def test_end_below_zero_shortens_a_falling_offset(tmp_path):
    path = record(tmp_path / "wake.txt", lambda x: -0.005 + 0.1 * numpy.exp(-x / 0.5e-6), flat)
    assert run(path) == pytest.approx(offset_settles(0.1, 0.5e-6, -0.005), abs=0.02e-6)


@pytest.mark.parametrize("end", [0.015, -0.015])
def test_end_off_zero_fails(tmp_path, end):
    path = record(tmp_path / "wake.txt", lambda x: end + 0.1 * numpy.exp(-x / 0.5e-6), flat)
    with pytest.raises(wake_time.WakeError, match="off zero"):
        run(path)


def test_end_off_zero_record_fails_in_the_script(tmp_path):
    path = record(tmp_path / "wake.txt", lambda x: 0.025 + 0.1 * numpy.exp(-x / 0.5e-6), flat)
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "+25.4 mV off zero" in result.stderr
    assert "wake_us" not in result.stdout
    assert "late_offset_mv" not in result.stdout


def test_late_offset_is_the_settled_level(tmp_path):
    path = record(tmp_path / "wake.txt", lambda x: 0.004 + 0.1 * numpy.exp(-x / 0.3e-6), flat)
    assert measure(path)[1] == pytest.approx(0.004 + PATTERN_MEAN, abs=0.1e-3)


@pytest.mark.parametrize("first, second", [(0.006, -0.008), (-0.006, 0.008), (0.008, -0.006), (-0.008, 0.006)])
def test_late_offset_is_the_worst_window(tmp_path, first, second):
    path = record(tmp_path / "wake.txt", plateaus(first, second), flat)
    expected = first if abs(first) > abs(second) else second
    assert measure(path)[1] == pytest.approx(expected + PATTERN_MEAN, abs=0.2e-3)


def test_offset_before_three_us_is_not_late(tmp_path):
    path = record(tmp_path / "wake.txt", lambda x: numpy.where(x < 2.0e-6, 0.009, 0.002), flat)
    assert measure(path)[1] == pytest.approx(0.002 + PATTERN_MEAN, abs=0.1e-3)


def test_record_without_late_window_fails(tmp_path):
    path = record(tmp_path / "wake.txt", lambda x: 0.1 * numpy.exp(-x / 0.3e-6), flat, end=3.4e-6)
    with pytest.raises(wake_time.WakeError, match="ends before a window centred 3 us after enable"):
        run(path)


def test_time_counts_from_enable(tmp_path):
    early = record(tmp_path / "early.txt", lambda x: 0.1 * numpy.exp(-x / 0.5e-6), lambda x: numpy.ones_like(x))
    late = record(tmp_path / "late.txt", lambda x: 0.1 * numpy.exp(-x / 0.5e-6), lambda x: numpy.ones_like(x),
                  enable_at=0.7e-6)
    assert run(late) == pytest.approx(run(early), abs=0.01e-6)


def test_second_wake_counts_from_the_rising_edge(tmp_path):
    path = record(tmp_path / "wake.txt", lambda x: 0.1 * numpy.exp(-x / 0.5e-6), flat, enable_at=1.0e-6,
                  end=SHORT_END + 0.8e-6, awake_until=0.3e-6)
    wake, late_offset = measure(path)[:2]
    assert wake == pytest.approx(offset_settles(0.1, 0.5e-6), abs=0.02e-6)
    smoothing = math.sinh(WINDOW / 1e-6) / (WINDOW / 1e-6)
    expected = 0.1 * math.exp(-3e-6 / 0.5e-6) * smoothing + PATTERN_MEAN
    assert 1e3 * late_offset == pytest.approx(1e3 * expected, abs=0.01)


def test_falling_enable_is_refused(tmp_path):
    path = record(tmp_path / "wake.txt", lambda x: 0.1 * numpy.exp(-x / 0.5e-6), lambda x: numpy.ones_like(x),
                  falling=True)
    with pytest.raises(wake_time.WakeError, match="enable never rises"):
        run(path)


def creeping(x):
    """An offset that creeps up 4 mV/us from 4 us after enable, still under 10 mV at the end."""
    return numpy.clip(x - 4e-6, 0, None) * 4e3


def test_unsettled_output_leaves_only_the_late_offset(tmp_path):
    path = record(tmp_path / "wake.txt", creeping, lambda x: numpy.ones_like(x))
    with pytest.raises(wake_time.UnsettledError, match="still moving") as caught:
        run(path)
    # The last window, centred 5.88 us after enable, holds the worst offset
    expected = 1e3 * ((END - ENABLE - WINDOW / 2 - 4e-6) * 4e3 + PATTERN_MEAN)
    assert 1e3 * caught.value.late_offset == pytest.approx(expected, abs=0.05)


def test_unsettled_script_prints_no_wake_time(tmp_path):
    path = record(tmp_path / "wake.txt", creeping, lambda x: numpy.ones_like(x))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "still moving" in result.stderr
    assert "wake_us" not in result.stdout
    late = [line for line in result.stdout.splitlines() if line.startswith("late_offset_mv = ")]
    expected = 1e3 * ((END - ENABLE - WINDOW / 2 - 4e-6) * 4e3 + PATTERN_MEAN)
    assert len(late) == 1 and float(late[0].split("=")[1]) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("decibels, shown", [(0.5, "-0.50 dB"), (-0.3, "+0.30 dB")], ids=["rising", "falling"])
def test_drifting_swing_leaves_only_the_late_offset(tmp_path, decibels, shown):
    path = record(tmp_path / "wake.txt", lambda x: numpy.full_like(x, 0.004), drifting(decibels), end=SHORT_END)
    with pytest.raises(wake_time.UnsettledError, match=re.escape(f"{shown} over the last period")) as caught:
        run(path)
    assert 1e3 * caught.value.late_offset == pytest.approx(1e3 * (0.004 + PATTERN_MEAN), abs=0.1)


def test_falling_offset_leaves_only_the_late_offset(tmp_path):
    slope = 2.5e-3 / WINDOW
    path = record(tmp_path / "wake.txt", lambda x: -slope * numpy.clip(x - 1.5e-6, 0, None), flat, end=SHORT_END)
    with pytest.raises(wake_time.UnsettledError, match=re.escape("(+2.5 mV,")) as caught:
        run(path)
    expected = 1e3 * (-slope * (SHORT_END - ENABLE - WINDOW / 2 - 1.5e-6) + PATTERN_MEAN)
    assert 1e3 * caught.value.late_offset == pytest.approx(expected, abs=0.05)


def test_unsettled_output_off_zero_fails(tmp_path):
    path = record(tmp_path / "wake.txt", lambda x: 0.1 * numpy.exp(-x / 3e-6), lambda x: numpy.ones_like(x))
    with pytest.raises(wake_time.WakeError, match="off zero"):
        run(path)


def test_missing_record_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no waveform file" in result.stderr
    assert "wake_us" not in result.stdout


@pytest.mark.parametrize("case, message", [
    ("wake_garbled.txt", "cannot read"),
    ("wake_two_columns.txt", "expected time, output and enable"),
    ("wake_time_reversed.txt", "time does not increase"),
])
def test_garbled_record_fails(case, message):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case)], capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert "wake_us" not in result.stdout


def test_script_prints_figure(tmp_path):
    path = record(tmp_path / "wake.txt", lambda x: 0.1 * numpy.exp(-x / 0.5e-6), lambda x: numpy.ones_like(x))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    figure = [line for line in result.stdout.splitlines() if line.startswith("wake_us = ")]
    assert len(figure) == 1
    assert float(figure[0].split("=")[1]) == pytest.approx(1e6 * offset_settles(0.1, 0.5e-6), abs=0.02)
    late = [line for line in result.stdout.splitlines() if line.startswith("late_offset_mv = ")]
    assert len(late) == 1
    smoothing = math.sinh(WINDOW / 1e-6) / (WINDOW / 1e-6)
    expected = 0.1 * math.exp(-3e-6 / 0.5e-6) * smoothing + PATTERN_MEAN
    assert float(late[0].split("=")[1]) == pytest.approx(1e3 * expected, abs=0.01)
