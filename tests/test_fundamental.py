"""Tests of the test-path fundamental measure."""

import math
import os
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "fundamental.py")
LIGHT_PEAK = 2e-6


def write_wave(path, times, values):
    with open(path, "w") as handle:
        for t, v in zip(times, values):
            handle.write(f" {t:.10e}  {v:.10e}\n")


def write_case(folder, zt_test=10e3, zt_opt_db=86.0, ratio=-6.0, window=(3e-6, 5e-6), settings=None):
    # Optical path: a 10 MHz sine of LIGHT_PEAK through zt_opt_db until 2 us
    times = numpy.arange(0, 5.2e-6, 0.5e-9)
    zt_opt = 10 ** (zt_opt_db / 20)
    sine = LIGHT_PEAK * numpy.sin(2 * math.pi * 10e6 * times + 0.3) * (times < 2e-6)
    write_wave(os.path.join(folder, "testpath_out.txt"), times, 0.01 + zt_opt * sine)

    # Test path: a 0/20 uA square wave at 10 MHz through zt_test, on a drifting 1 V level
    current = 20e-6 * (((times - 13e-9) * 10e6) % 1 < 0.5) * (times > 2.5e-6)
    write_wave(os.path.join(folder, "testpath_pad.txt"), times, 1.0 + 0.02 * times / 5e-6 + zt_test * current)

    lines = settings if settings is not None else [
        f"const.ratio_db = {ratio}", "tran1.frequency = 1.0e7", f"tran1.light_peak = {LIGHT_PEAK}",
        "tran1.optical_start = 1e-6", "tran1.optical_stop = 2e-6",
        f"tran1.window_start = {window[0]}", f"tran1.window_stop = {window[1]}"]
    with open(os.path.join(folder, "testpath_settings.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, "--folder", str(folder)], capture_output=True, text=True)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    assert "error_db" in found, result.stdout + result.stderr
    return found


def test_known_transimpedances(tmp_path):
    write_case(tmp_path, zt_test=10e3, zt_opt_db=86.0, ratio=-6.0)
    found = figures(run(tmp_path))
    assert found["zt_opt_dbohm"] == pytest.approx(86.0, abs=0.05)
    assert found["zt_test_dbohm"] == pytest.approx(80.0, abs=0.05)
    assert found["error_db"] == pytest.approx(0.0, abs=0.05)


def test_five_periods_at_the_record_end(tmp_path):
    # Window of five periods that ends on the record's last sample
    write_case(tmp_path, zt_test=10e3, zt_opt_db=86.0, ratio=-6.0, window=(4.6995e-6, 5.1995e-6))
    found = figures(run(tmp_path))
    assert found["zt_test_dbohm"] == pytest.approx(80.0, abs=0.05)
    assert found["error_db"] == pytest.approx(0.0, abs=0.05)


def test_double_test_path_reads_6_db(tmp_path):
    write_case(tmp_path, zt_test=20e3, zt_opt_db=86.0, ratio=-6.0)
    assert figures(run(tmp_path))["error_db"] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_double_optical_path_reads_minus_6_db(tmp_path):
    write_case(tmp_path, zt_test=10e3, zt_opt_db=86.0 + 20 * math.log10(2), ratio=-6.0)
    assert figures(run(tmp_path))["error_db"] == pytest.approx(-20 * math.log10(2), abs=0.05)


def test_ratio_sign_counts(tmp_path):
    write_case(tmp_path, zt_test=10e3, zt_opt_db=74.0, ratio=6.0)
    assert figures(run(tmp_path))["error_db"] == pytest.approx(0.0, abs=0.05)
    write_case(tmp_path, zt_test=10e3, zt_opt_db=74.0, ratio=-6.0)
    assert figures(run(tmp_path))["error_db"] == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("name", ["testpath_pad.txt", "testpath_out.txt"])
def test_missing_waveform_fails(tmp_path, name):
    write_case(tmp_path)
    os.remove(tmp_path / name)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no waveform file" in result.stderr


def test_missing_setting_fails(tmp_path):
    write_case(tmp_path, settings=["frequency = 1e7", "light_peak = 2e-6", "optical_start = 1e-6",
                                   "optical_stop = 2e-6", "window_start = 3e-6", "window_stop = 5e-6"])
    result = run(tmp_path)
    assert result.returncode != 0
    assert "ratio_db is missing" in result.stderr


@pytest.mark.parametrize("name, line", [("testpath_pad.txt", " 5.3e-06  1.0e+00x"),
                                        ("testpath_settings.txt", "window_stop 5e-6")])
def test_garbled_line_fails(tmp_path, name, line):
    write_case(tmp_path)
    with open(tmp_path / name, "a") as handle:
        handle.write(line + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_window_past_the_waveform_fails(tmp_path):
    write_case(tmp_path, window=(5.1e-6, 6e-6))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "whole period" in result.stderr


def test_silent_pad_fails(tmp_path):
    write_case(tmp_path, zt_test=0.0)
    times = numpy.arange(0, 5.2e-6, 0.5e-9)
    write_wave(tmp_path / "testpath_pad.txt", times, numpy.ones(len(times)))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no signal" in result.stderr
