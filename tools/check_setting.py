"""Checks a make variable before any bench starts: detector capacitances and spectral lines."""

import argparse
import ast
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NOISE_MODEL = os.path.join(ROOT, "model", "noise_model.py")
CAPACITANCE = re.compile(r"(\d+(?:\.\d+)?)p")
LOWEST_PF, HIGHEST_PF = 1.0, 7.0


class SettingError(Exception):
    pass


def known_lines(path=NOISE_MODEL):
    """The keys of LINES_EV, read without importing the model, which needs numpy."""
    with open(path) as handle:
        tree = ast.parse(handle.read(), path)
    for node in tree.body:
        if (isinstance(node, ast.Assign) and isinstance(node.value, ast.Dict)
                and any(isinstance(target, ast.Name) and target.id == "LINES_EV" for target in node.targets)):
            return sorted(key.value for key in node.value.keys if isinstance(key, ast.Constant))
    raise SettingError(f"no LINES_EV in {path}")


def check_capacitance(name, value):
    if not value:
        raise SettingError(f"{name} is empty; give a capacitance in pF, such as 1p, 3.5p or 7p")
    match = CAPACITANCE.fullmatch(value)
    if not match:
        raise SettingError(f"{name}={value!r} is not a capacitance; write it in pF, such as 1p, 3.5p or 7p")
    picofarads = float(match.group(1))
    if not LOWEST_PF <= picofarads <= HIGHEST_PF:
        raise SettingError(f"{name}={value} is outside the detector's range of 1p to 7p")


def check_capacitances(name, value):
    if not value:
        raise SettingError(f"{name} is empty; give capacitances in pF with commas between them, such as 1p,4p,7p")
    for item in value.split(","):
        if not item:
            raise SettingError(f"{name}={value!r} has an empty entry; put one comma between two capacitances")
        check_capacitance(name, item)


def check_line(name, value):
    lines = known_lines()
    if not value:
        raise SettingError(f"{name} is empty; use one of {', '.join(lines)}")
    if value not in lines:
        raise SettingError(f"{name}={value!r} is not a line of the noise model; use one of {', '.join(lines)}")


def check_lines(name, value):
    if not value:
        raise SettingError(f"{name} is empty; use one or more of {', '.join(known_lines())} with commas between them")
    for item in value.split(","):
        check_line(name, item)


CHECKS = {"capacitance": check_capacitance, "capacitances": check_capacitances, "line": check_line,
          "lines": check_lines}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(CHECKS))
    parser.add_argument("setting", help="NAME=VALUE, as make has it")
    args = parser.parse_args(argv)
    name, equals, value = args.setting.partition("=")
    if not equals:
        parser.error(f"{args.setting!r} is not NAME=VALUE")
    try:
        CHECKS[args.kind](name, value)
    except SettingError as error:
        print(f"make: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
