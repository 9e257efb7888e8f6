#!/usr/bin/env python3
"""Fit the ILLUX real-number model from block simulations and compare it with the channel."""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, band, fit_all_pole, fit_gain_under_pole, fit_residual,  # noqa: E402
                     natural_hz_and_damping, pole_hz, read_complex_table, read_samples, read_values, tone, tones,
                     vector_db, worst)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
FREQUENCY = 10e6
RESIDUAL_LIMIT = 0.05
BAND_TONES = (1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 10e6, 20e6, 50e6, 100e6, 150e6, 200e6, 250e6, 300e6)
BAND_AMPLITUDE = 1e-6
LIGHT_AMPS_PER_VOLT = 1e-6
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)


class FitError(Exception):
    pass


def environment():
    # Take the corner's header, netlist, folder and supply from signoff
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError(f"not run by signoff: {', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise FitError(f"{name} names no file ({os.environ[name]})")
    return {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
            "DIR": os.environ["SIGNOFF_DIR"], "VDD": float(os.environ["SIGNOFF_VDD"]),
            "CORNER": os.environ.get("SIGNOFF_CORNER", "?")}


def run_deck(name, settings, substitutions):
    # Fill in a deck, run it in batch and return the values it echoed
    with open(os.path.join(DECKS, name + ".sp")) as handle:
        text = handle.read()
    fields = {"HEADER": settings["HEADER"], "NETLIST": settings["NETLIST"], "ROOT": ROOT,
              "VDD": f"{settings['VDD']:g}", "HALF": f"{settings['VDD'] / 2:g}"}
    fields.update({key: f"{value:.9g}" for key, value in substitutions.items()})
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise FitError(f"deck {name}: nothing given for {', '.join(sorted(set(left)))}")
    directory = settings["DIR"]
    with open(os.path.join(directory, name + ".sp"), "w") as handle:
        handle.write(text)

    print(f"fit: running deck {name}", flush=True)
    log = os.path.join(directory, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise FitError(f"deck {name}: ngspice exited with {result.returncode}, see {log}")
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise FitError(f"deck {name}: {errors[0]} (see {log})")
    return read_values(output)


def need(values, names, deck):
    # Refuse a deck whose measurements are incomplete
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"deck {deck} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def checked_fit(name, frequencies, response, low, high, order):
    # Fit the band and refuse a fit that misses the simulation by more than a few percent
    selected = band(frequencies, low, high)
    gain, coefficients = fit_all_pole(frequencies[selected], response[selected], order)
    residual = fit_residual(frequencies[selected], response[selected], gain, coefficients)
    print(f"fit: {name} from {low / 1e6:g} to {high / 1e6:g} MHz, residual {100 * residual:.2f} % rms",
          flush=True)
    if residual > RESIDUAL_LIMIT:
        raise FitError(f"{name}: the fit misses the simulation by {100 * residual:.2f} % rms, "
                       f"more than {100 * RESIDUAL_LIMIT:g} %")
    return gain, coefficients


def checked_gain(name, frequencies, response, low, high, pole):
    # Fit a gain under a given pole and refuse it as a pole fit is refused
    selected = band(frequencies, low, high)
    gain = fit_gain_under_pole(frequencies[selected], response[selected], pole)
    residual = fit_residual(frequencies[selected], response[selected], gain, [1 / (2 * math.pi * pole)])
    print(f"fit: {name} from {low / 1e6:g} to {high / 1e6:g} MHz under a pole at {pole / 1e6:.3g} MHz, "
          f"residual {100 * residual:.2f} % rms", flush=True)
    if residual > RESIDUAL_LIMIT:
        raise FitError(f"{name}: the fit misses the simulation by {100 * residual:.2f} % rms, "
                       f"more than {100 * RESIDUAL_LIMIT:g} %")
    return gain


def fit_second_order(name, frequencies, response, low, high):
    gain, coefficients = checked_fit(name, frequencies, response, low, high, 2)
    f0, zeta = natural_hz_and_damping(coefficients)
    return gain, f0, zeta


def fit_first_order(name, frequencies, response, low, high):
    gain, coefficients = checked_fit(name, frequencies, response, low, high, 1)
    return gain, pole_hz(coefficients)


def fit_blocks(settings):
    """Simulate the blocks at the corner and return the model's parameters."""
    directory = settings["DIR"]
    params = {"vdd": settings["VDD"]}

    # Input core with its neighbours, and the loop's steering from its sense
    front = run_deck("front", settings, {})
    op_pd, op_pdd, op_da, op_db, op_vctl, steer_a, steer_b, op_fast, fast_fast = need(
        front, ["op_pd", "op_pdd", "op_da", "op_db", "op_vctl", "op_steer_a", "op_steer_b", "op_fast",
                "fast_fast"], "front")
    if op_fast > settings["VDD"] / 2 or fast_fast < settings["VDD"] / 2:
        raise FitError("deck front: the acquire stage was not in the mode each run needs")
    # Fit each TIA half to 600 MHz, twice the top of the band row, because above that it departs from one
    # pole pair
    frequencies, (da, db, _, _) = read_complex_table(os.path.join(directory, "front_signal.txt"), 4)
    params["tia_a_gain"], params["tia_a_f0"], params["tia_a_zeta"] = fit_second_order(
        "TIA half A", frequencies, da / LIGHT_AMPS_PER_VOLT, 1e6, 600e6)
    frequencies, (_, db) = read_complex_table(os.path.join(directory, "front_dummy.txt"), 2)
    params["tia_b_gain"], params["tia_b_f0"], params["tia_b_zeta"] = fit_second_order(
        "TIA half B", frequencies, db / LIGHT_AMPS_PER_VOLT, 1e6, 600e6)
    params["steer_range"] = steer_a + steer_b

    # Integrator gain: steering current over sense voltage, times s. The slow band ends at 1 MHz, about
    # twice the loop's highest unity gain, because the slow OTA's mirror, on degenerated 72/6 loads, adds
    # a second pole near 1 MHz that one pole cannot follow beyond that.
    frequencies, (steer, vctl) = read_complex_table(os.path.join(directory, "loop_slow.txt"), 2)
    integrated = steer * 2j * math.pi * frequencies
    params["loop_slow_gain"], params["loop_slow_sense"] = fit_first_order(
        "loop integrator, slow", frequencies, integrated, 30e3, 1e6)
    selected = band(frequencies, 30e3, 300e3)
    params["vctl_per_amp"] = float(numpy.median((vctl[selected] / steer[selected]).real))

    # Fast acquire shorts RSP2 and RSN2, which moves the sense pole ten times higher, far above the band.
    # The acquire stage's peaking then leaves no pole to fit, so fit the gain alone under that pole, below
    # 500 kHz, because the peaking lifts the gain about 8 % by 1 MHz at ss_cold.
    frequencies, (steer, vctl) = read_complex_table(os.path.join(directory, "loop_fast.txt"), 2)
    integrated = steer * 2j * math.pi * frequencies
    params["loop_fast_sense"] = 10 * params["loop_slow_sense"]
    params["loop_fast_gain"] = checked_gain("loop integrator, fast", frequencies, integrated, 100e3, 500e3,
                                            params["loop_fast_sense"])
    params["vctl_level"] = op_vctl

    # Buffer driven from the TIA drains' operating point. Its gain is fitted from 5 MHz up, where the
    # loop's sense network loads each output as about 100 kOhm, because below its 3 MHz corner that
    # load falls away and the gain reads about 0.2 dB higher than the data band sees.
    buffer = run_deck("buffer", settings, {"OP_DA": op_da, "OP_DB": op_db, "OP_PD": op_pd,
                                           "OP_PDD": op_pdd, "OP_VCTL": op_vctl})
    op_outp, op_outn = need(buffer, ["op_outp", "op_outn"], "buffer")
    frequencies, (outp, outn) = read_complex_table(os.path.join(directory, "buffer.txt"), 2)
    params["buffer_p_gain"], params["buffer_p_f0"], params["buffer_p_zeta"] = fit_second_order(
        "buffer to OUTP", frequencies, outp, 5e6, 1.2e9)
    params["buffer_n_gain"], params["buffer_n_f0"], params["buffer_n_zeta"] = fit_second_order(
        "buffer to OUTN", frequencies, outn, 5e6, 1.2e9)
    params["out_p_level"] = op_outp
    params["out_n_level"] = op_outn

    # Test mux: followers into 5 pF, loop readout and injected current
    levels = {f"READOUT_{k}": k * settings["VDD"] / 8 for k in range(9)}
    mux = run_deck("mux", settings, dict(levels, OP_OUTP=op_outp, OP_OUTN=op_outn, OP_VCTL=op_vctl,
                                         OP_PD=op_pd, OP_PDD=op_pdd, VCTL_POLE=op_vctl))
    op_test, inject_on, inject_off = need(mux, ["op_test", "inject_on", "inject_off"], "mux")
    frequencies, (follower,) = read_complex_table(os.path.join(directory, "follower.txt"), 1)
    params["follower_gain"], params["follower_pole"] = fit_first_order("OUTP follower", frequencies, follower,
                                                                       1e6, 300e6)
    params["follower_level"] = op_test

    # Fit the loop follower to 10 MHz only, because far above its pole (0.7 MHz at ss_cold, 4.6 MHz at tt,
    # where VCTL sits low) it no longer falls as one
    frequencies, (loop_follower,) = read_complex_table(os.path.join(directory, "loop_follower.txt"), 1)
    _, params["loop_follower_pole"] = fit_first_order("loop follower", frequencies, loop_follower, 1e5, 10e6)
    readout = need(mux, [f"loop_readout_{k}" for k in range(9)], "mux")
    for k, value in enumerate(readout):
        params[f"loop_readout_{k}"] = value
    params["inject_current"] = inject_on - inject_off

    # Power-down levels, bias start-up and the acquire timer
    wake = run_deck("wake", settings, {})
    (params["out_p_off"], params["out_n_off"], params["test_off"], params["ready_delay"],
     params["acquire_time"]) = need(wake, ["off_outp", "off_outn", "off_test", "ready_delay",
                                           "acquire_time"], "wake")

    # Refuse figures that cannot be the channel's
    checks = {"tia_a_gain": params["tia_a_gain"] < 0, "tia_b_gain": params["tia_b_gain"] < 0,
              "buffer_p_gain": params["buffer_p_gain"] < 0, "buffer_n_gain": params["buffer_n_gain"] > 0,
              "loop_slow_gain": params["loop_slow_gain"] < 0, "loop_fast_gain": params["loop_fast_gain"] < 0,
              "steer_range": params["steer_range"] > 0, "inject_current": params["inject_current"] > 0,
              "ready_delay": params["ready_delay"] > 0, "acquire_time": params["acquire_time"] > 0}
    wrong = [name for name, good in checks.items() if not good]
    if wrong:
        raise FitError(f"fitted with the wrong sign: {', '.join(wrong)}")
    return params


def write_params(params, path):
    with open(path, "w") as handle:
        for name in sorted(params):
            handle.write(f"{name} {params[name]:.9g}\n")


def compile_model(directory, bench):
    # Compile the model, the controller and one bench into the run's folder
    image = os.path.join(directory, bench + ".vvp")
    sources = [os.path.join(ROOT, "model", "illux_model.sv"), os.path.join(ROOT, "model", bench + ".sv"),
               os.path.join(ROOT, "rtl", "test_controller.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", bench, "-o", image] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError(f"iverilog failed: {result.stderr.strip()}")
    return image


def run_model(image, arguments, log):
    # Run a compiled bench, failing on a non-zero exit or any fatal line
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", image] + arguments, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0 or "FATAL" in output.upper() or "ERROR" in output.upper():
        raise FitError(f"model run failed, see {log}")
    return output


def model_transimpedance(settings, params_path):
    # Tone of 2 uA on 2 uA through the model, recorded after the loop has settled
    directory = settings["DIR"]
    image = compile_model(directory, "tone_tb")
    samples = os.path.join(directory, "model_tone.txt")
    print("fit: running the model at 10 MHz in Icarus", flush=True)
    run_model(image, [f"+model_params={params_path}", f"+frequency={FREQUENCY:g}", "+amplitude=2e-6",
                      "+average=2e-6", "+start_ns=4000", "+stop_ns=6000", f"+out={samples}"],
              os.path.join(directory, "model_tone.log"))
    times, values = read_samples(samples, 2)
    amplitude, _ = tone(times, values, FREQUENCY)
    return amplitude / 2e-6


def spice_transimpedance(settings):
    # Simulate the channel at 10 MHz and over the band
    values = run_deck("channel", settings, {"FREQUENCY": FREQUENCY})
    (zt,) = need(values, ["spice_zt_ohm"], "channel")
    frequencies, (band_zt,) = read_complex_table(os.path.join(settings["DIR"], "channel_band.txt"), 1)
    return zt, frequencies, band_zt


def pick_tones(frequencies):
    # Take the table's point nearest each band tone, so model and transistors share their frequencies
    picked = []
    for wanted in BAND_TONES:
        index = int(numpy.argmin(numpy.abs(numpy.log(frequencies / wanted))))
        if abs(frequencies[index] / wanted - 1) > 0.02:
            raise FitError(f"the band table has no point within 2 % of {wanted / 1e6:g} MHz")
        picked.append(index)
    return picked


def model_band(directory, params_path, frequencies, start_ns=10000, stop_ns=30000):
    """Transimpedance of the model at each of the given frequencies, from one run with every tone at once."""
    # Write the tones with Schroeder phases, so their sum keeps a low peak
    tones_path = os.path.join(directory, "band_tones.txt")
    count = len(frequencies)
    phases = [-math.pi * k * (k - 1) / count for k in range(count)]
    with open(tones_path, "w") as handle:
        for frequency, phase in zip(frequencies, phases):
            handle.write(f"{frequency:.9e} {BAND_AMPLITUDE:g} {phase:.9f}\n")

    # Record after the loop has settled, every fourth step
    image = compile_model(directory, "band_tb")
    samples = os.path.join(directory, "model_band.txt")
    print(f"fit: running the model with {count} tones in Icarus", flush=True)
    run_model(image, [f"+model_params={params_path}", f"+tones={tones_path}", "+average=10e-6",
                      f"+start_ns={start_ns:g}", f"+stop_ns={stop_ns:g}", "+every=4", f"+out={samples}"],
              os.path.join(directory, "model_band.log"))
    times, values = read_samples(samples, 2)
    phasors = tones(times, values, frequencies)
    return phasors / (BAND_AMPLITUDE * numpy.exp(1j * numpy.array(phases)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params-only", metavar="OUT",
                        help="write the fitted parameter file to OUT and stop")
    args = parser.parse_args(argv)

    try:
        settings = environment()
        os.makedirs(settings["DIR"], exist_ok=True)
        print(f"fit: corner {settings['CORNER']}, blocks from {settings['NETLIST']}", flush=True)
        params = fit_blocks(settings)
        if args.params_only:
            write_params(params, args.params_only)
            print(f"fit: parameters written to {args.params_only}")
            return 0

        params_path = os.path.join(settings["DIR"], "model_params.txt")
        write_params(params, params_path)
        print(f"fit: parameters written to {params_path}", flush=True)
        model_zt = model_transimpedance(settings, params_path)
        spice_zt, frequencies, spice_band = spice_transimpedance(settings)
        picked = pick_tones(frequencies)
        model_zband = model_band(settings["DIR"], params_path, frequencies[picked])
        band_errors = vector_db(model_zband, spice_band[picked])
        band_db, worst_index = worst(band_errors)
    except (FitError, MeasureError, OSError, ValueError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1

    # Band, from the model and from the transistors
    print("fit: band      MHz   model dBOhm      deg   transistors dBOhm      deg   difference dB")
    for frequency, model_point, spice_point, error in zip(frequencies[picked], model_zband, spice_band[picked],
                                                          band_errors):
        print(f"fit: band {frequency / 1e6:9.3f} {20 * math.log10(abs(model_point)):13.3f} "
              f"{math.degrees(cmath.phase(model_point)):8.2f} {20 * math.log10(abs(spice_point)):19.3f} "
              f"{math.degrees(cmath.phase(spice_point)):8.2f} {error:15.3f}")

    # Figures, from the model and from the transistors
    loop_khz = -params["loop_slow_gain"] * spice_zt / (2 * math.pi) / 1e3
    print(f"model_zt_dbohm = {20 * math.log10(model_zt):.3f}")
    print(f"spice_zt_dbohm = {20 * math.log10(spice_zt):.3f}")
    print(f"tia_a_dbohm = {20 * math.log10(-params['tia_a_gain']):.3f}")
    print(f"tia_a_f0_mhz = {params['tia_a_f0'] / 1e6:.1f}")
    print(f"tia_a_zeta = {params['tia_a_zeta']:.3f}")
    print(f"buffer_p_gain = {params['buffer_p_gain']:.4f}")
    print(f"buffer_n_gain = {params['buffer_n_gain']:.4f}")
    print(f"buffer_p_f0_mhz = {params['buffer_p_f0'] / 1e6:.1f}")
    print(f"loop_unity_khz = {loop_khz:.1f}")
    print(f"steer_range_ua = {params['steer_range'] * 1e6:.2f}")
    print(f"ready_delay_us = {params['ready_delay'] * 1e6:.3f}")
    print(f"acquire_us = {params['acquire_time'] * 1e6:.3f}")
    print(f"inject_ua = {params['inject_current'] * 1e6:.2f}")
    print(f"error_db = {20 * math.log10(model_zt / spice_zt):.3f}")
    print(f"band_error_db = {band_db:.3f}")
    print(f"band_worst_mhz = {frequencies[picked][worst_index] / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
