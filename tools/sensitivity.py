"""Bench bias steps for make sensitivity, and the record of the noise bench's figures at each step."""

import argparse
import glob
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BIAS = os.path.join(ROOT, "benches", "bias.inc")
FIGURES = ("enc_e", "slow_gain_mv_fc", "slow_peak_us")
COLUMNS = ("parameter", "value", "scale", "enc_e", "slow_gain_mv_fc", "slow_peak_us",
           "enc_change_pct", "slow_gain_change_pct", "slow_peak_change_pct")

# Currents step by 20% either way. vref steps by the 20 mV that row saturation_margin already
# covers, because 20% of it (130 mV) lies far outside the range that row holds the shapers to.
CURRENT_STEPS = (0.8, 1.2)
VREF_STEP_V = 0.02

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE | re.MULTILINE)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
EXTRACTED_CELL = re.compile(r"^\* (\w+), extracted by Magic$", re.MULTILINE)


class SensitivityError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise SensitivityError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def spice_text(value):
    """A value in a short SPICE form, such as 8u, 0.8n or 0.63."""
    if value == 0 or abs(value) >= 0.1:
        return f"{value:.6g}"
    for suffix, scale in (("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) / scale >= 0.1:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def bias_parameters(path=BIAS):
    """The .param values of the bench bias, in file order."""
    if not os.path.isfile(path):
        raise SensitivityError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    found = {}
    for line in PARAM.findall(text):
        for word in line.split():
            name, equals, value = word.partition("=")
            if not equals or not name:
                raise SensitivityError(f"{path}: unparsed parameter '{word}'")
            found[name.lower()] = spice_number(value)
    if not found:
        raise SensitivityError(f"{path}: no .param line")
    return found


def steps(parameters):
    """(name, low, high) for each parameter: currents at 0.8 and 1.2 times, vref 20 mV either side."""
    result = []
    for name, value in parameters.items():
        if name == "vref":
            result.append((name, value - VREF_STEP_V, value + VREF_STEP_V))
        elif name.startswith("i"):
            result.append((name, value * CURRENT_STEPS[0], value * CURRENT_STEPS[1]))
        else:
            raise SensitivityError(f"no step is defined for the bias parameter {name}")
    return result


def read_figures(folder):
    """The figures that the noise bench's post script printed into post.log."""
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise SensitivityError(f"{path}: no such file")
    with open(path) as handle:
        printed = dict(FIGURE_LINE.findall(handle.read()))
    figures = {}
    for name in FIGURES:
        if name not in printed:
            raise SensitivityError(f"{path}: no figure {name}")
        try:
            figures[name] = float(printed[name])
        except ValueError:
            raise SensitivityError(f"{path}: unparsed figure {name} = {printed[name]}") from None
        if not math.isfinite(figures[name]):
            raise SensitivityError(f"{path}: figure {name} is not finite")
    return figures


def noise_runs(folder):
    runs = sorted(path for path in glob.glob(os.path.join(folder, "spec", "noise", "*")) if os.path.isdir(path))
    if not runs:
        raise SensitivityError(f"{folder}: no noise run")
    return runs


def run_value(run, name):
    """The value of a parameter that signoff put into the run folder's name (tt_cd_7p_irep_0.8n_...)."""
    match = re.search(rf"(?:^|_){re.escape(name)}_([-+0-9.e]+(?:meg|[fpnumkg])?)(?:_|$)", os.path.basename(run))
    if not match:
        raise SensitivityError(f"{run}: the folder does not name {name}")
    return spice_number(match.group(1))


def extracted_cells(run):
    path = os.path.join(run, "cells.spice")
    if not os.path.isfile(path):
        raise SensitivityError(f"{path}: no such file")
    with open(path) as handle:
        return sorted(EXTRACTED_CELL.findall(handle.read()))


def collect(folder, parameters):
    """Rows of the record: the nominal run, then each parameter at its low and high step."""
    nominal_runs = noise_runs(os.path.join(folder, "nominal"))
    if len(nominal_runs) != 1:
        raise SensitivityError(f"{folder}/nominal: {len(nominal_runs)} noise runs where one was expected")
    nominal = read_figures(nominal_runs[0])
    cells = extracted_cells(nominal_runs[0])
    rows = [("nominal", "", 1.0, nominal)]
    for name, low, high in steps(parameters):
        found = {}
        for run in noise_runs(os.path.join(folder, name)):
            found[run_value(run, name)] = read_figures(run)
            if extracted_cells(run) != cells:
                raise SensitivityError(f"{run}: other cells extracted than in the nominal run")
        for value in (low, high):
            match = [key for key in found if abs(key - value) <= 1e-6 * abs(value)]
            if not match:
                raise SensitivityError(f"{folder}/{name}: no run at {name}={spice_text(value)}")
            rows.append((name, spice_text(value), value / parameters[name], found[match[0]]))
    return rows, nominal, cells


def write_record(path, rows, nominal, cells, command, corner="tt"):
    described = ", ".join(cells) if cells else "no cell"
    with open(path, "w") as handle:
        handle.write(f"# generated by {command}; do not edit\n")
        handle.write(f"# noise bench at {corner}, 7 pF, 0.05 nA, one bias parameter moved at a time: ENC from .noise "
                     f"on slow, slow gain and peaking time from the bench's transient deposit; {described} extracted "
                     "by Magic, the other cells schematic\n")
        handle.write(",".join(COLUMNS) + "\n")
        for name, value, scale, figures in rows:
            # rounded first, so that a change below the last digit prints as 0.00 rather than -0.00
            changes = [round(100 * (figures[figure] / nominal[figure] - 1), 2) + 0.0 for figure in FIGURES]
            handle.write(f"{name},{value},{scale:.4g},{figures['enc_e']:.2f},{figures['slow_gain_mv_fc']:.3f},"
                         f"{figures['slow_peak_us']:.4f},{changes[0]:.2f},{changes[1]:.2f},{changes[2]:.2f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    plan = commands.add_parser("steps", help="print NAME=LOW,HIGH for each bias parameter")
    plan.add_argument("--bias", default=BIAS)
    record = commands.add_parser("record", help="write the record from the runs under a folder")
    record.add_argument("folder", help="folder holding nominal/ and one signoff output folder a parameter")
    record.add_argument("--bias", default=BIAS)
    record.add_argument("--out", required=True)
    record.add_argument("--generator", required=True, help="command named in the record's header")
    arguments = parser.parse_args(argv)
    try:
        parameters = bias_parameters(arguments.bias)
        if arguments.command == "steps":
            for name, low, high in steps(parameters):
                print(f"{name}={spice_text(low)},{spice_text(high)}")
            return 0
        rows, nominal, cells = collect(arguments.folder, parameters)
        write_record(arguments.out, rows, nominal, cells, arguments.generator)
    except (SensitivityError, OSError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1
    for name, value, _, figures in rows:
        print(f"{name:>10} {value:>6} " + " ".join(f"{figure} {figures[figure]:.4g}" for figure in FIGURES))
    print(f"written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
