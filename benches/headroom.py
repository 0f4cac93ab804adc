"""Saturation headroom of the channel at rest, from the operating points that the headroom bench dumps."""

import csv
import math
import os
import re
import sys
from dataclasses import dataclass

# the bench's cases, in the order the deck runs them
CASES = tuple((leakage, reference) for leakage in ("0.05n", "0.5n") for reference in (0.65, 0.63, 0.67))
PARAMETERS = ("vds", "vdsat", "vgs", "vth", "id")
DUMP = "headroom_op.txt"
TABLE = "headroom_table.csv"

# the analog cells and the short names of their figures
BLOCKS = {
    "preamp": "preamp",
    "pbias": "pbias",
    "rfbias": "rfbias",
    "shaper_slow": "slow",
    "shaper_fast": "fast",
    "discriminator": "disc",
}
STANDARD_CELLS = "sky130_fd_sc_"
KIT_DEVICES = "sky130_fd_pr__"

# rails, and the gates of Rf and its replica
HIGH, LOW = "vdd", "vss"
RF_GATES = ("vgrf", "irep")

# signs of the log that an operating point did not converge as such
FAILED_OP = ("Transient op", "DC solution failed", "simulation(s) aborted", "Error")

# a judged device below this current is off, which no rule expected
OFF_CURRENT = 1e-12

JUDGED = "judged"
LEFT_OUT = "left out"


class HeadroomError(Exception):
    pass


@dataclass
class Device:
    path: tuple
    block: str
    model: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: str
    length: str
    role: str = ""
    reason: str = ""

    @property
    def name(self):
        return ".".join(self.path)


# netlists

def logical_lines(path):
    """Lines of a SPICE file with continuations joined, comments dropped, lower case."""
    if not os.path.isfile(path):
        raise HeadroomError(f"{path}: no such file")
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split("$", 1)[0].rstrip().lower()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise HeadroomError(f"{path}: a continuation line opens the file")
                lines[-1] += " " + text[1:]
            else:
                lines.append(text.strip())
    return lines


def split_card(text):
    """Words of a card without its name=value parameters, and those parameters."""
    text = re.sub(r"\s*=\s*", "=", text)
    words, parameters = [], {}
    for word in text.split():
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key] = value
        else:
            words.append(word)
    return words, parameters


def read_subcircuits(paths):
    """Each subcircuit's ports and cards, and the cards outside any subcircuit. The first definition wins, as in ngspice."""
    subcircuits, top = {}, []
    for path in paths:
        current, control = None, False
        for text in logical_lines(path):
            words, _ = split_card(text)
            if words[0] in (".control", ".endc"):
                control = words[0] == ".control"
            elif control:
                continue
            elif words[0] == ".subckt":
                if current is not None:
                    raise HeadroomError(f"{path}: subcircuit {words[1]} opens inside {current[0]}")
                current = (words[1], words[2:], [])
            elif words[0] == ".ends":
                if current is None:
                    raise HeadroomError(f"{path}: .ends without .subckt")
                subcircuits.setdefault(current[0], (current[1], current[2]))
                current = None
            elif current is not None:
                current[2].append(text)
            else:
                top.append(text)
        if current is not None:
            raise HeadroomError(f"{path}: subcircuit {current[0]} is not closed")
    return subcircuits, top


def polarity_of(model):
    if "nfet" in model:
        return "n"
    if "pfet" in model:
        return "p"
    raise HeadroomError(f"model {model}: neither an nfet nor a pfet")


def flatten(subcircuits, top="channel"):
    """The MOS devices under the top cell with their nets named from it, the paths of standard cells and the nets they touch."""
    if top not in subcircuits:
        raise HeadroomError(f"no subcircuit {top}")
    devices, standard, logic = [], set(), set()

    def walk(name, path, nets, block):
        ports, cards = subcircuits[name]
        if len(ports) != len(nets):
            raise HeadroomError(f"{'.'.join(path) or top}: {len(nets)} nets for the {len(ports)} ports of {name}")
        outside = dict(zip(ports, nets))

        def net(local):
            if local in outside:
                return outside[local]
            if local in ("0", "gnd"):
                return LOW
            return ".".join(path + (local,)) if path else local

        for text in cards:
            words, parameters = split_card(text)
            kind = words[0][0]
            if kind == "m":
                if len(words) < 6:
                    raise HeadroomError(f"{name}: short MOS card {text}")
                instance, terminals, target = words[0], words[1:5], words[5]
            elif kind == "x":
                instance, terminals, target = words[0], words[1:-1], words[-1]
            else:
                continue
            here = path + (instance,)
            if target in subcircuits and not target.startswith(STANDARD_CELLS):
                walk(target, here, [net(t) for t in terminals], block or target)
            elif target.startswith(STANDARD_CELLS):
                standard.add(here)
                logic.update(net(t) for t in terminals)
            elif target.startswith(KIT_DEVICES) and "fet" in target:
                if len(terminals) != 4:
                    raise HeadroomError(f"{'.'.join(here)}: {len(terminals)} terminals on a MOS")
                drain, gate, source, bulk = (net(t) for t in terminals)
                devices.append(Device(here, block, target, polarity_of(target), drain, gate, source, bulk,
                                      parameters.get("w", ""), parameters.get("l", "")))
            elif target.startswith(KIT_DEVICES) or kind == "m":
                continue
            else:
                raise HeadroomError(f"{'.'.join(here)}: no subcircuit {target}")

    ports, _ = subcircuits[top]
    walk(top, (), list(ports), "")
    logic -= {HIGH, LOW}
    return devices, standard, logic


def channel_instance(top_cards, top="channel"):
    names = [split_card(text)[0][0] for text in top_cards
             if text[0] == "x" and split_card(text)[0][-1] == top]
    if len(names) != 1:
        raise HeadroomError(f"{len(names)} instances of {top} in the deck")
    return names[0]


# classification

def logic_nets(devices, seeds):
    """The standard cells' pins, and the outputs of CMOS gates whose inputs are among them."""
    nets = set(seeds)
    while True:
        pulled = {LOW: set(), HIGH: set()}
        for device in devices:
            if device.gate not in nets:
                continue
            rail = LOW if device.polarity == "n" else HIGH
            ends = {device.drain, device.source}
            if rail in ends and len(ends) == 2:
                pulled[rail].update(ends - {rail})
        grown = nets | (pulled[LOW] & pulled[HIGH])
        if grown == nets:
            return nets
        nets = grown


def bias_nets(devices):
    return {device.gate for device in devices if device.gate in (device.drain, device.source)}


def swinging_nets(devices, logic):
    """A comparator's gain nodes, which are the input of a CMOS inverter that drives the logic and the gate of the stage before it."""
    pulled = {}
    for device in devices:
        rail = LOW if device.polarity == "n" else HIGH
        ends = {device.drain, device.source}
        if rail in ends and len(ends) == 2 and (ends - {rail}) <= logic:
            pulled.setdefault(device.gate, set()).add(rail)
    inputs = {net for net, rails in pulled.items() if rails == {LOW, HIGH} and net not in logic}
    bias = bias_nets(devices)
    stages = set()
    for device in devices:
        ends = {device.drain, device.source}
        if ends & inputs and ends & {LOW, HIGH} and device.gate not in logic | bias | inputs | {LOW, HIGH}:
            stages.add(device.gate)
    return inputs | stages


def switched_nets(devices, logic):
    """Nets that one or more current sources share with switches alone, such as a trim DAC's bit lines."""
    touching = {}
    for device in devices:
        for net in {device.drain, device.source} - {LOW, HIGH}:
            touching.setdefault(net, []).append(device)
    found = set()
    for net, members in touching.items():
        def switch(device):
            return device.gate in logic or device.gate == (HIGH if device.polarity == "n" else LOW)
        switches = [device for device in members if switch(device)]
        others = [device for device in members if not switch(device)]
        if switches and others and all(device.gate not in (device.drain, device.source) for device in others) \
                and all({device.drain, device.source} - {net} <= {LOW, HIGH} for device in others):
            found.add(net)
    return found


def classify(devices, logic):
    """Mark each device judged, or left out with the reason."""
    rails = {HIGH, LOW}
    swinging = swinging_nets(devices, logic)
    switched = switched_nets(devices, logic)
    for device in devices:
        on_rail = LOW if device.polarity == "p" else HIGH
        off_rail = HIGH if device.polarity == "p" else LOW
        ends = {device.drain, device.source}
        reason = None
        if {device.drain, device.gate, device.source} <= rails:
            reason = ("dummy", "all terminals on rails")
        elif device.drain == device.gate == device.source:
            reason = ("dummy", f"all terminals on {device.gate}")
        elif device.drain == device.source:
            reason = ("MOS capacitor", f"gate on {device.gate}")
        elif device.gate in logic:
            reason = ("switch", f"gate on logic net {device.gate}")
        elif ends & logic:
            reason = ("logic driver", f"drives {min(ends & logic)}")
        elif device.gate in RF_GATES:
            reason = ("feedback resistor or its replica", f"gate on {device.gate}")
        elif device.gate == on_rail:
            reason = ("held on", f"gate on {on_rail}")
        elif device.gate == off_rail:
            reason = ("held off", f"gate on {off_rail}")
        elif ends & switched:
            reason = ("switched source", f"{min(ends & switched)} reaches the circuit only through switches")
        elif ends & swinging:
            reason = ("comparator gain node", f"{min(ends & swinging)} sits near a rail while the comparator is decided")
        elif device.gate in ends:
            reason = ("diode-connected", "saturated by construction")
        device.role = LEFT_OUT if reason else JUDGED
        device.reason = ", ".join(reason) if reason else "required saturated"
    return devices


def load_design(netlists, top="channel", blocks=BLOCKS):
    """Devices of the design with their roles, the paths of its standard cells, and the channel's instance name in the deck."""
    subcircuits, top_cards = read_subcircuits(netlists)
    devices, standard, seeds = flatten(subcircuits, top)
    for device in devices:
        if device.block not in blocks:
            raise HeadroomError(f"{device.name} ({device.model}) lies in no analog cell: {device.block or top}")
    classify(devices, logic_nets(devices, seeds))
    for block in blocks:
        if not any(device.block == block and device.role == JUDGED for device in devices):
            raise HeadroomError(f"no device of {block} is judged")
    return devices, standard, channel_instance(top_cards, top)


# operating points

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise HeadroomError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise HeadroomError(f"{where}: {text} is not finite")
    return value


def read_dump(path):
    """Operating points by case, with the reference and leakage gain that the deck saw and each MOS's parameters."""
    if not os.path.isfile(path):
        raise HeadroomError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.rstrip() for line in handle if line.strip()]
    if not lines or lines[0] != "mastrel headroom operating points":
        raise HeadroomError(f"{path}: not a headroom dump")
    cases, case, device, finished = {}, None, None, False
    for line_number, line in enumerate(lines[1:], 2):
        where = f"{path}:{line_number}"
        words = line.split()
        if finished:
            raise HeadroomError(f"{where}: text after the end")
        if line == "end":
            finished = True
        elif words[0] == "case" and len(words) == 3:
            case = (words[1], number(words[2], where))
            if case in cases:
                raise HeadroomError(f"{where}: case {words[1]} {words[2]} twice")
            cases[case] = {"levels": {}, "devices": {}}
            device = None
        elif case is None:
            raise HeadroomError(f"{where}: unparsed line before the first case")
        elif len(words) == 3 and words[1] == "=" and words[0] in ("v(vref)", "@gleak[gain]"):
            cases[case]["levels"][words[0]] = number(words[2], where)
        elif re.fullmatch(r"m\.\S+:", line):
            device = line[:-1]
            if device in cases[case]["devices"]:
                raise HeadroomError(f"{where}: {device} twice in one case")
            cases[case]["devices"][device] = {}
        elif device is not None and len(words) >= 3 and words[0] == "model" and words[1] == "=":
            continue
        elif device is not None and len(words) == 2 and words[0] in PARAMETERS:
            if words[0] in cases[case]["devices"][device]:
                raise HeadroomError(f"{where}: {words[0]} twice for {device}")
            cases[case]["devices"][device][words[0]] = number(words[1], where)
        else:
            raise HeadroomError(f"{where}: unparsed line {line!r}")
    if not finished:
        raise HeadroomError(f"{path}: cut off before its end")
    for (leakage, reference), case in cases.items():
        if not case["devices"]:
            raise HeadroomError(f"{path}: no device in case {leakage} {reference}")
        for name, values in case["devices"].items():
            missing = [key for key in PARAMETERS if key not in values]
            if missing:
                raise HeadroomError(f"{path}: {name} lacks {', '.join(missing)} in case {leakage} {reference}")
    return cases


def check_cases(cases, vdd, expected=CASES):
    if list(cases) != list(expected):
        found = ", ".join(f"{leakage} {reference}" for leakage, reference in cases) or "none"
        raise HeadroomError(f"cases {found}, where the bench runs {len(expected)}")
    for (leakage, reference), case in cases.items():
        levels = case["levels"]
        if "v(vref)" not in levels or "@gleak[gain]" not in levels:
            raise HeadroomError(f"case {leakage} {reference}: the reference or the leakage is not dumped")
        if abs(levels["v(vref)"] - reference) > 1e-4:
            raise HeadroomError(f"case {leakage} {reference}: vref is {levels['v(vref)']:.4f} V")
        amperes = float(leakage.replace("n", "e-9"))
        if not math.isclose(levels["@gleak[gain]"] * vdd, amperes, rel_tol=1e-6):
            raise HeadroomError(f"case {leakage} {reference}: the detector leaks {levels['@gleak[gain]'] * vdd:.3g} A")


def check_log(path):
    """Fail on an operating point that did not converge, which ngspice may replace by a transient one."""
    if not os.path.isfile(path):
        raise HeadroomError(f"{path}: no such file")
    case = "before the first case"
    with open(path) as handle:
        for line in handle:
            if line.startswith("headroom case "):
                case = line.split(None, 2)[2].strip()
            elif any(sign in line for sign in FAILED_OP):
                raise HeadroomError(f"case {case}: {line.strip()}")


def margin(values):
    """V_DS above V_DSAT in mV, as magnitudes, so that either polarity and either orientation reads the same."""
    return (abs(values["vds"]) - abs(values["vdsat"])) * 1e3


def match(devices, standard, instance, cases):
    """Each dumped name against the netlist and back, giving its instance path and its device, or None in a standard cell."""
    by_path = {device.path: device for device in devices}
    found = {}
    for case, data in cases.items():
        names = set(data["devices"])
        if found and names != set(found):
            raise HeadroomError(f"case {case[0]} {case[1]} dumps other devices than the first case")
        for name in names - set(found):
            parts = name[2:].split(".")
            if len(parts) < 3 or parts[0] != instance:
                raise HeadroomError(f"{name}: not under {instance}")
            path = tuple(parts[1:-1])
            label = ".".join(parts[:-1])
            if any(path[:depth] in standard for depth in range(1, len(path) + 1)):
                found[name] = (label, None)
                continue
            device = by_path.get(path)
            if device is None or parts[-1] != "m" + device.model:
                raise HeadroomError(f"{name}: no such device in the netlist")
            found[name] = (label, device)
    dumped = {device.path for _, device in found.values() if device}
    missing = [device.name for device in devices if device.path not in dumped]
    if missing:
        raise HeadroomError(f"{len(missing)} devices of the netlist are not dumped, {missing[0]} the first")
    return found


# figures

def worst(rows):
    """The row of least margin, the first one among equals."""
    if not rows:
        raise HeadroomError("no judged device")
    return min(rows, key=lambda row: row["margin_mv"])


def tabulate(found, cases):
    rows = []
    for (leakage, reference), data in cases.items():
        for name, values in data["devices"].items():
            label, device = found[name]
            row = {"block": device.block if device else "standard cell", "device": label}
            for key in ("model", "width", "length", "drain", "gate", "source", "bulk", "role", "reason"):
                row[key] = getattr(device, key) if device else ""
            if not device:
                row["role"], row["reason"] = LEFT_OUT, "standard cell"
            row.update({"ileak": leakage, "vref_v": reference})
            row.update({key: values[key] for key in PARAMETERS})
            row["margin_mv"] = round(margin(values), 3)
            if row["role"] == JUDGED and abs(row["id"]) < OFF_CURRENT:
                raise HeadroomError(f"{label} is judged but carries {row['id']:.2g} A at ileak {leakage}, vref {reference}: "
                                    "no rule places it")
            rows.append(row)
    return rows


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def describe(row):
    return (f"{row['device']} ({row['model']} {row['width']}/{row['length']}, "
            f"d {row['drain']}, g {row['gate']}, s {row['source']}) "
            f"at ileak {row['ileak']}, vref {row['vref_v']:.2f} V, "
            f"V_DS {abs(row['vds']):.4f} V, V_DSAT {abs(row['vdsat']):.4f} V")


def analyse(folder, vdd, blocks=BLOCKS):
    """Figures and informational lines of one run, and the full table written beside it."""
    netlists = [os.path.join(folder, "cells.spice"), os.path.join(folder, "run.sp")]
    devices, standard, instance = load_design(netlists, blocks=blocks)
    check_log(os.path.join(folder, "run.log"))
    cases = read_dump(os.path.join(folder, DUMP))
    check_cases(cases, vdd)
    found = match(devices, standard, instance, cases)
    rows = tabulate(found, cases)
    write_table(os.path.join(folder, TABLE), rows)

    judged = [row for row in rows if row["role"] == JUDGED]
    overall = worst(judged)
    figures = {"saturation_margin_mv": overall["margin_mv"]}
    notes = [f"worst device: {describe(overall)}"]
    for block, short in blocks.items():
        mine = [device for device in devices if device.block == block]
        reasons = {}
        for device in mine:
            if device.role == LEFT_OUT:
                label = device.reason.split(",")[0]
                reasons[label] = reasons.get(label, 0) + 1
        kept = len(mine) - sum(reasons.values())
        tally = ", ".join(f"{label} {count}" for label, count in sorted(reasons.items()))
        notes.append(f"{block}: {kept} devices judged, {len(mine) - kept} left out ({tally or 'none'})")
        block_worst = worst([row for row in judged if row["block"] == block])
        figures[f"margin_{short}_mv"] = block_worst["margin_mv"]
        notes.append(f"{block} worst: {describe(block_worst)}")
    notes.append(f"{len(standard)} standard cells left out")
    return figures, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures, notes = analyse(folder, vdd)
    except (HeadroomError, KeyError, ValueError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
