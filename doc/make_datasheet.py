"""The datasheet, its plots and the README's results table, from the latest sign-off runs."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
MODEL_ROWS = ("model_agreement", "model_enc", "fwhm_am241")
SWEEP_COLUMNS = ("cd_pf", "enc_transistor_e", "enc_model_e")
DRAWN_CELLS = ("preamp", "pbias", "rfbias")
README_BEGIN = "<!-- results begin -->"
README_END = "<!-- results end -->"
COMMAND = "make datasheet"
# the function row at tt alone repeats the tt cell of the function row
REPEATED_ROWS = ("function_typical",)

# Blocks of the noise plot by instance, so that extracted device names (x0, x1, ...) fall in
# their block too
NOISE_BLOCKS = (
    ("preamp", ".xch.xpre."),
    ("pbias", ".xch.xpbias."),
    ("rfbias", ".xch.xrf."),
    ("slow shaper", ".xch.xslow."),
    ("leakage shot noise", ".rshot"),
    ("detector series resistor", ".rdet"),
)

# signoff's netlist column: a bench that instantiates no cell (the detector model alone) reads
# "configured", and its deck is then all schematic
NETLIST_TAGS = {"schematic": "schematic", "extracted": "extracted", "layout": "extracted", "configured": "schematic"}

# command benches whose figures are not simulations of the channel's netlists
BENCH_TAGS = {"model": "model", "logic": "RTL", "flow": "routed by the stock flow"}

# signoff tags a run schematic when any of its cells is, so a run whose cells.spice holds a
# drawn cell's extraction is tagged by what it simulated
EXTRACTED_CELL = re.compile(r"^\* (\w+), extracted by Magic$", re.MULTILINE)
EXTRACTED_CORE = "extracted core"

WHERE = re.compile(r"^(?P<corner>[a-z_0-9]+)(?P<params>(?: [a-z_]+=[^ ,]+)*)"
                   r"(?: sample (?P<sample>\d+))?(?:, (?P<statistic>[a-z]+) of (?P<count>\d+) samples)?$")


class DatasheetError(Exception):
    pass


def need_file(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    return path


# configuration and limits

def read_config(path):
    """A sign-off configuration with its included files, as one dictionary of lists."""
    with open(need_file(path), "rb") as handle:
        config = tomllib.load(handle)
    merged = {"corner": [], "spec": [], "bench": []}

    # an include is looked up beside the including file, so that a test can carry its own pair
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entries in read_config(os.path.join(os.path.dirname(path), os.path.basename(include))).items():
            merged.setdefault(key, []).extend(entries)
    for key in merged:
        merged[key] = merged[key] + config.get(key, [])
    return merged


class Row:
    def __init__(self, spec):
        self.name = spec["name"]
        self.figure = spec["figure"]
        self.bench = self.figure.split(".")[0]
        self.about = spec.get("about", self.name)
        self.unit = spec.get("unit", "")
        self.minimum = spec.get("min")
        self.maximum = spec.get("max")
        self.stretch = spec.get("stretch", False)
        self.values = []
        self.status = None

    def tags(self):
        found = sorted({value.tag for value in self.values})
        return " and ".join(found)


class Value:
    def __init__(self, row, where, value, unit, netlist, bench, source):
        match = WHERE.match(where)
        if not match:
            raise DatasheetError(f"{source}: unparsed place '{where}' in row {row}")
        self.row = row
        self.where = where
        self.corner = match["corner"]
        self.params = dict(word.split("=", 1) for word in match["params"].split())
        self.sample = int(match["sample"]) if match["sample"] else None
        self.statistic = match["statistic"]
        try:
            self.value = float(value)
        except ValueError:
            raise DatasheetError(f"{source}: unparsed value '{value}' in row {row}") from None
        if not math.isfinite(self.value):
            raise DatasheetError(f"{source}: value {value} of row {row} is not finite")
        self.unit = unit
        if bench in BENCH_TAGS:
            self.tag = BENCH_TAGS[bench]
        elif netlist in NETLIST_TAGS:
            self.tag = NETLIST_TAGS[netlist]
        else:
            raise DatasheetError(f"{source}: unknown netlist '{netlist}' in row {row}")

    def folder(self):
        """The bench's run folder for this value, as signoff names it."""
        words = [self.corner] + [f"{key}_{value}" for key, value in self.params.items()]
        if self.sample is not None:
            words.append(f"sample_{self.sample}")
        return "_".join(words)


class Run:
    def __init__(self, folder, config_dir):
        self.folder = folder
        report_path = need_file(os.path.join(folder, "report.json"))
        try:
            with open(report_path) as handle:
                report = json.load(handle)
            self.name = report["name"]
            self.version = report["version"]
            self.verdict = report["verdict"]
            self.inputs = report["inputs"]
            self.figures = report["figures"]
            checks = report["checks"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise DatasheetError(f"{report_path}: unreadable report ({error})") from None
        if "spec" not in checks or "items" not in checks["spec"]:
            raise DatasheetError(f"{report_path}: the run has no spec check (it ran {', '.join(checks) or 'none'})")
        items = checks["spec"]["items"]

        config = read_config(os.path.join(config_dir, f"{self.name}.toml"))
        self.corners = {corner["name"]: corner for corner in config["corner"]}
        self.rows = {spec["name"]: Row(spec) for spec in config["spec"]}
        self.extracted = set()
        for item in items:
            if item["name"] in self.rows:
                self.rows[item["name"]].status = item["status"]

        values_path = need_file(os.path.join(folder, "spec", "values.csv"))
        with open(values_path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != ["row", "where", "value", "unit", "netlist"]:
                raise DatasheetError(f"{values_path}: unexpected header {header}")
            for number, fields in enumerate(reader, start=2):
                source = f"{values_path}:{number}"
                if len(fields) != 5:
                    raise DatasheetError(f"{source}: {len(fields)} fields where 5 were expected")
                name = fields[0]
                if name not in self.rows:
                    raise DatasheetError(f"{source}: row {name} is not in the configuration {self.name}")
                value = Value(*fields, bench=self.rows[name].bench, source=source)
                if value.corner not in self.corners:
                    raise DatasheetError(f"{source}: unknown corner {value.corner}")
                if value.tag == "schematic" and self.extracted_cells(value):
                    value.tag = EXTRACTED_CORE
                self.rows[name].values.append(value)

        missing = [name for name, row in self.rows.items() if not row.values]
        if missing:
            absent = sorted({os.path.join(folder, "spec", self.rows[name].bench) for name in missing} -
                            {path for path in (os.path.join(folder, "spec", self.rows[name].bench) for name in missing)
                             if os.path.isdir(path)})
            also = f" ({', '.join(absent)}: no such folder)" if absent else ""
            raise DatasheetError(f"{values_path}: no value for row {', '.join(missing)} of {self.name}{also}")

    def extracted_cells(self, value):
        """Cells that the value's run simulated from their extraction, read from its cells.spice."""
        folder = os.path.join(self.folder, "spec", self.rows[value.row].bench, value.folder())
        if value.statistic:
            folder += "_sample_1"
        if not os.path.isdir(folder):
            return []
        with open(need_file(os.path.join(folder, "cells.spice"))) as handle:
            cells = EXTRACTED_CELL.findall(handle.read())
        self.extracted.update(cells)
        return cells

    def describe(self, tag):
        """A tag in words, for the sentence that names the tables' common tag."""
        if tag != EXTRACTED_CORE:
            return f"{tag} figures"
        cells = sorted(self.extracted)
        names = f"{', '.join(cells[:-1])} and {cells[-1]}" if len(cells) > 1 else cells[0]
        return f"figures of runs with {names} extracted by Magic and the other cells as schematics"

    def row(self, name):
        if name not in self.rows:
            raise DatasheetError(f"{self.folder}: the run {self.name} has no row {name}")
        return self.rows[name]

    def input_changes(self):
        """Inputs whose content differs from the tree's."""
        changed = []
        for path, digest in sorted(self.inputs.items()):
            full = os.path.join(ROOT, path)
            if not os.path.isfile(full):
                changed.append(f"{os.path.normpath(path)} (gone)")
                continue
            with open(full, "rb") as handle:
                if hashlib.sha256(handle.read()).hexdigest() != digest:
                    changed.append(os.path.normpath(path))
        return changed

    def identity(self):
        changes = self.input_changes()
        if not changes:
            state = f"its {len(self.inputs)} inputs as in the tree"
        else:
            state = f"{', '.join(changes)} changed in the tree since"
        return f"`{self.name}` (signoff {self.version}, verdict {self.verdict}, {state})"


# numbers and cells

def number(value, unit="", counts=False):
    """Four significant figures, whole degrees, and counts as integers."""
    if unit == "deg" or counts or value == 0:
        return f"{value:.0f}"
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:#.4g}" if abs(value) >= 1 else f"{value:#.3g}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_text(row):
    low, high = row.minimum, row.maximum
    bound = "{:g}".format
    if low is None and high is None:
        return "printed"
    if low is not None and high is not None:
        if low == high:
            return with_unit(bound(low), row.unit)
        if low == -high:
            return with_unit(f"+-{bound(high)}", row.unit)
        return with_unit(f"{bound(low)} to {bound(high)}", row.unit)
    if high is not None:
        return with_unit(f"at most {bound(high)}", row.unit)
    return with_unit(f"at least {bound(low)}", row.unit)


def margin(row, value):
    """Distance to the nearer limit, over the limit's size; None where a limit is zero."""
    distances = []
    for bound, sign in ((row.minimum, 1), (row.maximum, -1)):
        if bound is None:
            continue
        if bound == 0:
            return None
        distances.append(sign * (value - bound) / abs(bound))
    return min(distances)


def least_margin(row):
    if row.minimum is None and row.maximum is None:
        return ""
    judged = [value for value in row.values if value.statistic is None]
    margins = [(margin(row, value.value), value) for value in judged]
    if any(share is None for share, _ in margins) or (row.minimum is not None and row.minimum == row.maximum):
        met = all(row.minimum is None or value.value >= row.minimum for value in judged) and \
            all(row.maximum is None or value.value <= row.maximum for value in judged)
        return "met" if met else "missed"
    share, worst = min(margins, key=lambda pair: pair[0])
    corners = {value.corner for value in judged}
    place = f" ({worst.corner})" if len(corners) > 1 else ""
    if share < 0:
        return f"missed by {-100 * share:.2g}%{place}"
    if share >= 0.9:
        return "large"
    percent = f"{100 * share:.2g}%" if share < 0.1 else f"{100 * share:.0f}%"
    return percent + place


def is_count(values):
    return all(value == int(value) for value in values)


def spread(values, unit):
    low, high = min(values), max(values)
    counts = is_count(values)
    if low == high:
        return with_unit(number(low, unit, counts), unit)
    return with_unit(f"{number(low, unit, counts)} to {number(high, unit, counts)}", unit)


def corner_cell(row, corner):
    """Figures of one corner: one value, several joined by slashes, or a sample range."""
    found = [value for value in row.values if value.corner == corner]
    if not found:
        return ""
    if any(value.sample is not None for value in found):
        return spread([value.value for value in found], row.unit)
    counts = is_count([value.value for value in row.values])
    return with_unit(" / ".join(number(value.value, row.unit, counts) for value in found), row.unit)


def corner_cells(row):
    """tt, ss_cold and ff_hot cells, or one range over all for mismatch and statistic rows."""
    if any(value.sample is not None for value in row.values):
        return [spread([value.value for value in row.values], row.unit) + " over all", "", ""]
    if any(value.statistic for value in row.values):
        statistic = row.values[0].statistic
        return [f"{statistic} {spread([value.value for value in row.values], row.unit)} over the corners", "", ""]
    return [corner_cell(row, corner) for corner in CORNERS]


def samples_per_corner(run):
    counts = {value.sample for row in run.rows.values() for value in row.values if value.sample is not None}
    return max(counts) if counts else 0


# tables

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def readme_rows(run):
    """(label, row names) of the specification's table and of the project's own, README order."""
    samples = samples_per_corner(run)
    specification = [
        ("hits for one 59.54 keV deposit (with seeded noise)", ["function"]),
        ("ENC, 7 pF, 0.05 nA", ["enc"]),
        ("slow gain", ["slow_gain"]),
        ("slow peaking time", ["slow_peaking"]),
        ("slow baseline shift, 0.05 to 0.5 nA", ["slow_baseline_shift"]),
        (f"residual offset after trim, {samples} samples", ["residual_offset"]),
        (f"raw offset before trim, {samples} samples", ["raw_offset"]),
        ("preamplifier phase margin, 1 / 3 / 7 pF", ["preamp_phase_margin"]),
        ("slow / fast shaper phase margin", ["slow_shaper_phase_margin", "fast_shaper_phase_margin"]),
        ("supply power at 1.8 V", ["power"]),
        ("model ENC against transistor ENC", ["model_agreement"]),
        ("ENC at typical", ["enc_typical"]),
        ("59.54 keV FWHM at 0 C", ["fwhm_am241"]),
    ]
    own = [
        ("slow gain at 0.5 nA", ["slow_gain_high_leakage"]),
        ("slow peaking time at 0.5 nA", ["slow_peaking_high_leakage"]),
        (f"slow gain, {samples} mismatch samples a corner", ["slow_gain_mismatch"]),
        (f"slow peaking time, {samples} mismatch samples a corner", ["slow_peaking_mismatch"]),
        ("fast peaking time", ["fast_peaking"]),
        ("preamplifier loop gain at 100 kHz, 7 pF", ["preamp_loop_gain"]),
        ("least V_DS - V_DSAT of the devices that must be saturated", ["saturation_margin"]),
        ("slow tail against the peak, 0.05 / 0.5 nA", ["slow_undershoot_low_leakage", "slow_undershoot_high_leakage"]),
        ("second deposit 20 us after the first against a lone one, 0.05 / 0.5 nA", ["slow_pileup_low_leakage", "slow_pileup_high_leakage"]),
        ("slow gain at 122.06 keV against 59.54 keV, 0.05 / 0.5 nA", ["slow_linearity_low_leakage", "slow_linearity_high_leakage"]),
        ("ENC from the model, 7 pF, 0.05 nA", ["model_enc"]),
        ("power-up: hits, 0.05 / 0.5 nA", ["powerup_function"]),
        ("power-up: slow gain, 0.05 / 0.5 nA", ["powerup_slow_gain"]),
        ("power-up: slow peaking, 0.05 / 0.5 nA", ["powerup_slow_peaking"]),
        ("power-up: trim code change in a second calibration, 0.05 / 0.5 nA", ["powerup_trim"]),
        ("power-up: amp and bias lines at start against the settled point, 0.05 / 0.5 nA", ["powerup_bias"]),
        ("power-up: fast baseline at start against the settled point, 0.05 / 0.5 nA", ["powerup_baseline"]),
        ("power-up: excursion beyond the rails during the supply ramp", ["powerup_rails"]),
        ("detector model's noise over 2 q I_leak, 0.05 / 0.5 nA", ["detector_shot_noise"]),
        ("calibration logic: bench failures", ["logic_bench"]),
        ("calibration logic: outputs unknown after reset", ["logic_reset"]),
        ("stock flow: routing violations", ["flow_violations"]),
        ("stock flow: setup / hold slack, slow corner", ["setup_slack_slow", "hold_slack_slow"]),
        ("stock flow: setup / hold slack, fast corner", ["setup_slack_fast", "hold_slack_fast"]),
    ]
    return specification, own


def joined(run, names):
    rows = [run.row(name) for name in names]
    if len(rows) == 1:
        return corner_cells(rows[0]), limit_text(rows[0]), least_margin(rows[0])
    cells = []
    for column in zip(*[corner_cells(row) for row in rows]):
        words = [cell.rsplit(" ", 1)[0] if row.unit and cell.endswith(" " + row.unit) else cell
                 for cell, row in zip(column, rows)]
        cells.append(with_unit(" / ".join(words), rows[0].unit) if any(column) else "")
    limits = {limit_text(row) for row in rows}
    margins = [least_margin(row) for row in rows]
    return cells, " / ".join(sorted(limits)), " / ".join(margins) if len(set(margins)) > 1 else margins[0]


def tag_note(run, names):
    """Tags of the rows that make one line of a results table."""
    return ", ".join(sorted({run.row(name).tags() for name in names}))


def results_tables(run):
    specification, own = readme_rows(run)
    listed = {name for _, names in specification + own for name in names}
    unlisted = sorted(set(run.rows) - listed - set(REPEATED_ROWS))
    if unlisted:
        raise DatasheetError(f"rows {', '.join(unlisted)} of {run.name} have no place in the results tables")

    tags = {}
    for _, names in specification + own:
        tag = tag_note(run, names)
        tags[tag] = tags.get(tag, 0) + 1
    common = max(tags, key=tags.get)

    def label(text, names):
        notes = ["stretch"] if any(run.row(name).stretch for name in names) else []
        tag = tag_note(run, names)
        notes += [] if tag == common else [tag]
        return f"{text} ({', '.join(notes)})" if notes else text

    first = []
    for text, names in specification:
        cells, limit, least = joined(run, names)
        first.append([label(text, names)] + cells + [limit, least])
    second = []
    for text, names in own:
        cells, limit, _ = joined(run, names)
        second.append([label(text, names)] + cells + [limit])
    return common, table(["figure", *CORNERS, "limit", "least margin"], first), \
        table(["figure", *CORNERS, "limit"], second)


def corner_words(run):
    words = []
    for name in CORNERS:
        if name not in run.corners:
            raise DatasheetError(f"the configuration {run.name} has no corner {name}")
        corner = run.corners[name]
        parts = [] if corner["process"] == name else [corner["process"]]
        parts += [f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
        if "res" in corner:
            parts.append(f"passives {corner['res']}")
        words.append(f"{name} ({', '.join(parts)})")
    return f"{', '.join(words[:-1])} and {words[-1]}"


def readme_block(run, commit):
    common, specification, own = results_tables(run)
    samples = samples_per_corner(run)
    intro = (f"Figures from the sign-off run {run.identity()}, written by `{COMMAND}` at the tree's commit "
             f"{commit}. They are {run.describe(common)} unless a row says otherwise. The three corners are "
             f"{corner_words(run)}. Mismatch rows run {samples} samples a corner.")
    return "\n\n".join([README_BEGIN, intro, specification, "Rows of the project's own, from the same run:",
                        own, README_END])


def replace_results(text, block):
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise DatasheetError(f"the README must hold {README_BEGIN} and {README_END} once each")
    head, rest = text.split(README_BEGIN)
    if README_END not in rest:
        raise DatasheetError(f"{README_END} comes before {README_BEGIN} in the README")
    _, tail = rest.split(README_END)
    return head + block + tail


# model records

def read_sweep(path):
    """Header comment and columns of the model's capacitance sweep."""
    comments, rows, names = [], [], None
    with open(need_file(path)) as handle:
        for number_, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                words = [word.strip() for word in text.lstrip("#").split(",")]
                if names is None and tuple(words) == SWEEP_COLUMNS:
                    names = words
                else:
                    comments.append(text.lstrip("#").strip())
                continue
            words = [word.strip() for word in text.split(",")]
            if names is None:
                names = words
                continue
            if len(words) != len(names):
                raise DatasheetError(f"{path}:{number_}: {len(words)} fields for {len(names)} columns")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise DatasheetError(f"{path}:{number_}: unparsed row '{text}'") from None
    if names is None or any(name not in names for name in SWEEP_COLUMNS):
        raise DatasheetError(f"{path}: columns {', '.join(SWEEP_COLUMNS)} expected, found {names}")
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two capacitances")
    if not comments:
        raise DatasheetError(f"{path}: no header line to say which run the record comes from")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: a value is not finite")
    return " / ".join(comments), {name: data[:, names.index(name)] for name in SWEEP_COLUMNS}


# plots

def figure_axes(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    figure, axes = plt.subplots(rows, 1, figsize=(6, 4), dpi=100, squeeze=False)
    return plt, figure, [axis for line in axes for axis in line]


def save(plt, figure, path):
    import io
    from PIL import Image

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)

    # a 64-colour palette keeps each plot to a few tens of kB
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def bench_folder(run, bench, value):
    folder = os.path.join(run.folder, "spec", bench, value.folder())
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no such run folder")
    return folder


def plot_pulses(run, path):
    plt, figure, (slow_axis, fast_axis) = figure_axes(2)
    for value in run.row("slow_gain").values:
        data = measure.read_wrdata(need_file(os.path.join(bench_folder(run, "channel", value), "channel.dat")))
        time = measure.column(data, "time")
        start, _ = measure.deposit(time, measure.column(data, "i(vqsense)"))
        for axis, name, window in ((slow_axis, "slow", 10e-6), (fast_axis, "fast", 3e-6)):
            trace = measure.column(data, f"v({name})")
            baseline = measure.mean_over(time, trace, start - 1e-6, start)
            shown = (time >= start - 0.5e-6) & (time <= start + window)
            axis.plot((time[shown] - start) * 1e6, (trace[shown] - baseline) * 1e3, label=value.corner)
    for axis, name in ((slow_axis, "slow"), (fast_axis, "fast")):
        axis.set_ylabel(f"{name} (mV)")
        axis.grid(True, alpha=0.3)
        axis.legend(loc="upper right")
    fast_axis.set_xlabel("time from the deposit (us)")
    save(plt, figure, path)
    return run.row("slow_gain").tags()


def plot_enc(sweep, run, path):
    plt, figure, (axis,) = figure_axes()
    axis.plot(sweep["cd_pf"], sweep["enc_model_e"], "-", label="model")
    axis.plot(sweep["cd_pf"], sweep["enc_transistor_e"], "o", label="transistors, .noise")
    enc = run.row("enc")
    axis.axhline(enc.maximum, color="grey", linestyle="--", label=f"limit {enc.maximum:g} e-")
    axis.set_xlabel("detector capacitance (pF)")
    axis.set_ylabel("ENC (e- rms)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(plt, figure, path)


def block_spectra(spectra):
    """Output noise density of each block, summed in power over its devices."""
    frequency = measure.column(spectra, "frequency")
    total = measure.column(spectra, "onoise_spectrum")
    power = {}
    for device, density in measure.device_noise(spectra, "onoise").items():
        block = next((label for label, pattern in NOISE_BLOCKS if pattern in "." + device), "rest of the channel")
        power[block] = power.get(block, 0) + density ** 2
    summed = sum(power.values())
    if not np.allclose(summed, total ** 2, rtol=0.1):
        raise DatasheetError("the device spectra do not add up to the total output noise")
    return frequency, total, {block: np.sqrt(value) for block, value in power.items()}


def plot_noise(run, path):
    value = next(value for value in run.row("enc").values if value.corner == "tt")
    spectra = measure.read_raw(need_file(os.path.join(bench_folder(run, "noise", value), "noise_device_spectra.raw")))
    frequency, total, blocks = block_spectra(spectra)
    plt, figure, (axis,) = figure_axes()
    axis.loglog(frequency, total * 1e9, color="black", linewidth=2, label="total")
    for block, density in sorted(blocks.items(), key=lambda item: -np.max(item[1])):
        axis.loglog(frequency, density * 1e9, label=block)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density at slow (nV/rtHz)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(plt, figure, path)
    return value, run.row("enc").tags()


def plot_trim(run, path):
    row = run.row("residual_offset")
    plt, figure, (axis,) = figure_axes()
    for shift, corner in zip((-0.15, 0, 0.15), CORNERS):
        found = sorted((value.sample, value.value) for value in row.values if value.corner == corner)
        if not found:
            raise DatasheetError(f"no residual_offset samples at {corner}")
        axis.plot([sample + shift for sample, _ in found], [offset for _, offset in found], "o", label=corner)
    for bound in (row.minimum, row.maximum):
        axis.axhline(bound, color="grey", linestyle="--")
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("offset after trim (fC)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(plt, figure, path)
    return row.tags()


# the datasheet

def every_value(run):
    parts = []
    for row in run.rows.values():
        counts = is_count([value.value for value in row.values])
        lines = [[value.where, with_unit(number(value.value, row.unit, counts), value.unit), value.tag]
                 for value in row.values]
        parts.append(f"**{row.name}**: {row.about} ({limit_text(row)})\n\n" + table(["where", "value", "from"], lines))
    return "\n\n".join(parts)


def spec_table(run):
    lines = []
    for row in run.rows.values():
        lines.append([row.about + (" (stretch)" if row.stretch else ""), limit_text(row), *corner_cells(row),
                      least_margin(row), row.tags(), row.status or "not judged"])
    return table(["row", "limit", *CORNERS, "least margin", "from", "status"], lines)


def drawn_section(drawn_runs, doc_dir):
    lines, own_rows = [], []
    areas = {}
    for drawn in drawn_runs:
        for key, value in drawn.figures.items():
            cell, _, figure = key.partition(".")
            if figure == "area_um2":
                areas[cell] = value
        for row in drawn.rows.values():
            own_rows.append([row.about, limit_text(row), *corner_cells(row), least_margin(row), row.tags(),
                             f"`{drawn.name}`"])
    for cell in DRAWN_CELLS:
        if cell not in areas:
            raise DatasheetError(f"no run among {', '.join(run.name for run in drawn_runs)} gives the area of {cell}")
        need_file(os.path.join(doc_dir, f"{cell}.png"))
        lines.append([f"`{cell}`", f"{areas[cell]:.0f} um2"])
    pictures = "\n".join(f"![{cell}]({cell}.png)" for cell in DRAWN_CELLS)
    names = [run.identity() for run in drawn_runs]
    runs = " and ".join([", ".join(names[:-1]), names[-1]]) if len(names) > 1 else names[0]
    return "\n\n".join([
        f"The drawn cells are judged in sign-off runs of their own, {runs}. Their rows are "
        "simulated from the Magic extraction where the table says extracted.",
        table(["cell", "area"], lines),
        table(["row", "limit", *CORNERS, "least margin", "from", "run"], own_rows),
        "The pictures are rendered from the GDS by `make pictures`.",
        pictures,
    ])


def model_section(run, sweep_path, sweep_comment):
    lines = []
    for name in MODEL_ROWS:
        row = run.row(name)
        lines.append([row.about, limit_text(row), *corner_cells(row), least_margin(row), row.tags()])
    source = os.path.relpath(sweep_path, ROOT) if os.path.isabs(sweep_path) else sweep_path
    return "\n\n".join([
        f"The noise model's rows come from the `model` bench of the run `{run.name}`.",
        table(["row", "limit", *CORNERS, "least margin", "from"], lines),
        f"ENC against detector capacitance is read from the model's record `{source}`, whose header "
        f"reads \"{sweep_comment}\". The points are the transistors' .noise ENC and the line is the model.",
        "![ENC against detector capacitance](datasheet_enc.png)",
    ])


def tree_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError(f"git rev-parse failed: {result.stderr.strip()}")
    commit = result.stdout.strip()
    # what this generator writes is left out, so that a second run does not count the first
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!README.md",
                            ":!doc/datasheet.md", ":!doc/datasheet_*.png"], cwd=ROOT, capture_output=True, text=True)
    if dirty.returncode != 0:
        raise DatasheetError(f"git status failed: {dirty.stderr.strip()}")
    return commit + (" with local changes" if dirty.stdout.strip() else "")


def datasheet(run, drawn_runs, sweep_path, sweep_record, doc_dir, commit):
    sweep_comment, sweep = sweep_record
    pulses_tag = plot_pulses(run, os.path.join(doc_dir, "datasheet_pulses.png"))
    noise_value, noise_tag = plot_noise(run, os.path.join(doc_dir, "datasheet_noise.png"))
    trim_tag = plot_trim(run, os.path.join(doc_dir, "datasheet_trim.png"))
    plot_enc(sweep, run, os.path.join(doc_dir, "datasheet_enc.png"))
    common, specification, own = results_tables(run)
    samples = samples_per_corner(run)

    sections = [
        f"<!-- Generated by `{COMMAND}` (doc/make_datasheet.py) from the sign-off runs named below; "
        "edit the generator, not this file. -->",
        "# mastrel datasheet",
        "mastrel is one readout channel for a silicon-strip gamma-ray spectrometer in SKY130. A "
        "charge-sensitive preamplifier with a replica-biased MOSFET feedback resistor drives a slow "
        "(2 us) and a fast (0.3 us) CR-RC shaper, and a discriminator on the fast output trims its own "
        "offset at power-up.",
        f"Every figure below comes from the sign-off run {run.identity()}, read from `{run.folder}` by "
        f"`{COMMAND}` at the tree's commit {commit}. Each one says whether it was simulated on the "
        "schematic, on the extracted layout, with the drawn cells extracted and the rest schematic (extracted core), "
        "or comes from the noise model.",
        "## Operating corners",
        f"The corners are {corner_words(run)}. Mismatch rows run {samples} samples a corner with a fixed seed.",
        "## Results",
        f"These are {run.describe(common)} unless a row says otherwise.",
        specification,
        "Rows of the project's own:",
        own,
        "## Pulses",
        f"Slow and fast pulses for one 59.54 keV deposit (7 pF, 0.05 nA) at the three corners, baseline "
        f"removed, from the `channel` bench of the run `{run.name}` ({pulses_tag}).",
        "![pulses](datasheet_pulses.png)",
        "## Noise",
        f"Output noise density at `slow` by block at {noise_value.where}, from the `noise` bench of the run "
        f"`{run.name}` ({noise_tag}). Each device's spectrum is summed in power into its block, and the "
        "fast shaper, discriminator, logic buffers and bench resistors make up the rest.",
        "![noise by block](datasheet_noise.png)",
        "## Noise model",
        model_section(run, sweep_path, sweep_comment),
        "## Trim",
        f"Discriminator offset after trim, referred to the input through the fast gain, for every mismatch "
        f"sample of the `calib` bench of the run `{run.name}` ({trim_tag}). The dashed lines are the limit.",
        "![trim residuals](datasheet_trim.png)",
        "## Drawn core",
        drawn_section(drawn_runs, doc_dir),
        "## Rows as judged",
        f"Every row of the configuration `{run.name}` with its status in the run.",
        spec_table(run),
        "## Every value",
        every_value(run),
    ]
    return "\n\n".join(sections) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/mastrel", help="the channel's sign-off output folder")
    parser.add_argument("--drawn", action="append", help="a drawn cell's sign-off output folder (repeatable)")
    parser.add_argument("--config-dir", default="signoff", help="where NAME.toml of each run lives")
    parser.add_argument("--sweep", default="model/records/sweep.csv", help="the model's capacitance sweep")
    parser.add_argument("--doc", default="doc", help="folder of the datasheet, its plots and the cell pictures")
    parser.add_argument("--readme", default="README.md", help="README whose results block is replaced")
    parser.add_argument("--commit", help="the commit to name, instead of the tree's")
    arguments = parser.parse_args(argv)
    drawn = arguments.drawn or ["build/signoff/preamp", "build/signoff/rfbias"]
    try:
        run = Run(arguments.run, arguments.config_dir)
        drawn_runs = [Run(folder, arguments.config_dir) for folder in drawn]
        sweep = read_sweep(arguments.sweep)
        commit = arguments.commit or tree_commit()
        with open(need_file(arguments.readme)) as handle:
            readme = replace_results(handle.read(), readme_block(run, commit))
        text = datasheet(run, drawn_runs, arguments.sweep, sweep, arguments.doc, commit)
    except (DatasheetError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(arguments.doc, "datasheet.md"), "w") as handle:
        handle.write(text)
    with open(arguments.readme, "w") as handle:
        handle.write(readme)
    print(f"datasheet: wrote {os.path.join(arguments.doc, 'datasheet.md')} and the results of {arguments.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
