"""The calib bench: the channel's noise at its fast output, then the trim search, trip points and pulse threshold on the fast chain."""

import os
import re
import sys

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

def inline(path, seen=()):
    """Lines of a deck with its relative includes read in, as signoff does for a plain deck."""
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: no such file")
    if path in seen:
        raise measure.MeasureError(f"{path} includes itself")
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            include = re.fullmatch(r"\s*\.include\s+\"?([^\"\s]+)\"?\s*", line, re.IGNORECASE)
            if include and not os.path.isabs(include.group(1)):
                lines += inline(os.path.normpath(os.path.join(os.path.dirname(path), include.group(1))), seen + (path,))
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return lines


def compose(name, header, netlist, parameters):
    """A deck of benches/ with the corner's header and cells, and parameters set ahead of its control block."""
    title, *body = inline(os.path.join(BENCHES, name))
    lines = [title, f".include {header}", f".include {netlist}"]
    for line in body:
        if line.strip().lower() == ".control" and parameters:
            lines.append(".param " + " ".join(f"{key}={value}" for key, value in parameters.items()))
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        detector = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("cd", "ileak") if f"SIGNOFF_{name.upper()}" in os.environ}
        measure.simulate(folder, "calib_noise", compose("calib_noise.sp", header, netlist, detector))
        measure.simulate(folder, "calib", compose("calib.sp", header, netlist, {}))
        figures = measure.calib(folder, vdd)
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"calib: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
