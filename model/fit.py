#!/usr/bin/env python3
"""Fit the ILLUX real-number model from block simulations and compare it with the channel."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, band, fit_all_pole, natural_hz_and_damping, pole_hz,  # noqa: E402
                     read_complex_table, read_samples, read_values, tone)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
FREQUENCY = 10e6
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


def fit_second_order(frequencies, response, low, high):
    selected = band(frequencies, low, high)
    gain, coefficients = fit_all_pole(frequencies[selected], response[selected], 2)
    f0, zeta = natural_hz_and_damping(coefficients)
    return gain, f0, zeta


def fit_first_order(frequencies, response, low, high):
    selected = band(frequencies, low, high)
    gain, coefficients = fit_all_pole(frequencies[selected], response[selected], 1)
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
    frequencies, (da, db, _, _) = read_complex_table(os.path.join(directory, "front_signal.txt"), 4)
    params["tia_a_gain"], params["tia_a_f0"], params["tia_a_zeta"] = fit_second_order(
        frequencies, da / LIGHT_AMPS_PER_VOLT, 1e6, 1.2e9)
    frequencies, (_, db) = read_complex_table(os.path.join(directory, "front_dummy.txt"), 2)
    params["tia_b_gain"], params["tia_b_f0"], params["tia_b_zeta"] = fit_second_order(
        frequencies, db / LIGHT_AMPS_PER_VOLT, 1e6, 1.2e9)
    params["steer_range"] = steer_a + steer_b

    # Integrator gain: steering current over sense voltage, times s
    for mode, low, high in (("slow", 30e3, 3e6), ("fast", 100e3, 10e6)):
        frequencies, (steer, vctl) = read_complex_table(os.path.join(directory, f"loop_{mode}.txt"), 2)
        integrated = steer * 2j * math.pi * frequencies
        params[f"loop_{mode}_gain"], params[f"loop_{mode}_sense"] = fit_first_order(
            frequencies, integrated, low, high)
        if mode == "slow":
            selected = band(frequencies, low, 10 * low)
            params["vctl_per_amp"] = float(numpy.median((vctl[selected] / steer[selected]).real))
    params["vctl_level"] = op_vctl

    # Buffer driven from the TIA drains' operating point. Its gain is fitted from 5 MHz up, where the
    # loop's sense network loads each output as about 100 kOhm, because below its 3 MHz corner that
    # load falls away and the gain reads about 0.2 dB higher than the data band sees.
    buffer = run_deck("buffer", settings, {"OP_DA": op_da, "OP_DB": op_db, "OP_PD": op_pd,
                                           "OP_PDD": op_pdd, "OP_VCTL": op_vctl})
    op_outp, op_outn = need(buffer, ["op_outp", "op_outn"], "buffer")
    frequencies, (outp, outn) = read_complex_table(os.path.join(directory, "buffer.txt"), 2)
    params["buffer_p_gain"], params["buffer_p_f0"], params["buffer_p_zeta"] = fit_second_order(
        frequencies, outp, 5e6, 1.2e9)
    params["buffer_n_gain"], params["buffer_n_f0"], params["buffer_n_zeta"] = fit_second_order(
        frequencies, outn, 5e6, 1.2e9)
    params["out_p_level"] = op_outp
    params["out_n_level"] = op_outn

    # Test mux: followers into 5 pF, loop readout and injected current
    levels = {f"READOUT_{k}": k * settings["VDD"] / 8 for k in range(9)}
    mux = run_deck("mux", settings, dict(levels, OP_OUTP=op_outp, OP_OUTN=op_outn, OP_VCTL=op_vctl,
                                         OP_PD=op_pd, OP_PDD=op_pdd, VCTL_POLE=op_vctl))
    op_test, inject_on, inject_off = need(mux, ["op_test", "inject_on", "inject_off"], "mux")
    frequencies, (follower,) = read_complex_table(os.path.join(directory, "follower.txt"), 1)
    params["follower_gain"], params["follower_pole"] = fit_first_order(frequencies, follower, 1e6, 1e9)
    params["follower_level"] = op_test
    frequencies, (loop_follower,) = read_complex_table(os.path.join(directory, "loop_follower.txt"), 1)
    _, params["loop_follower_pole"] = fit_first_order(frequencies, loop_follower, 1e5, 1e9)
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
    values = run_deck("channel", settings, {"FREQUENCY": FREQUENCY})
    (zt,) = need(values, ["spice_zt_ohm"], "channel")
    return zt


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
        spice_zt = spice_transimpedance(settings)
    except (FitError, MeasureError, OSError, ValueError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1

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
    return 0


if __name__ == "__main__":
    sys.exit(main())
