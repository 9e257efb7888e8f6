# Controller bench summary

import argparse
import re
import sys

FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
COUNTS = ("failures", "false_unlocks")


def read_figures(path):
    """Return the figures a bench printed, ending with its failure count."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}")

    figures = {}
    for line in lines:
        line = line.strip()
        match = FIGURE.match(line)

        # Refuse a count that is garbled rather than skip it
        if line.startswith(COUNTS) and not (match and match.group(2).isdigit()):
            raise ValueError(f"{path}: cannot read '{line}'")
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"{path}: {name} printed twice")
        try:
            figures[name] = int(value) if value.isdigit() else float(value)
        except ValueError:
            raise ValueError(f"{path}: {name} is not a number: {value}")

    if "failures" not in figures:
        raise ValueError(f"{path}: no 'failures =' line, the bench did not reach its end")
    return figures


def summarise(controller_log, reset_log):
    """Add up both benches and return the lines to print."""
    controller = read_figures(controller_log)
    reset = read_figures(reset_log)
    if "false_unlocks" not in controller:
        raise ValueError(f"{controller_log}: no 'false_unlocks =' line")

    failures = controller["failures"] + reset["failures"]
    lines = [
        f"controller bench: {controller['failures']} failures, {controller['false_unlocks']} false unlocks",
        f"reset test: {reset['failures']} failures",
    ]
    for name in ("min_gap_ns", "chop_mhz"):
        if name in controller:
            lines.append(f"{name} = {controller[name]}")
    lines.append(f"false_unlocks = {controller['false_unlocks']}")
    lines.append(f"failures = {failures}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add up the controller bench and reset test")
    parser.add_argument("controller_log")
    parser.add_argument("reset_log")
    args = parser.parse_args(argv)
    try:
        lines = summarise(args.controller_log, args.reset_log)
    except ValueError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
