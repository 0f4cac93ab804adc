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
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import integration  # noqa: E402
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
MODEL_ROWS = ("model_agreement", "model_agreement_12p", "model_enc", "fwhm_am241")
SWEEP_COLUMNS = ("cd_pf", "enc_transistor_e", "enc_model_e", "enc_error_pct")
LEAKAGE_COLUMNS = ("ileak_na", "enc_transistor_e", "enc_model_e", "enc_error_pct")
SENSITIVITY_COLUMNS = ("parameter", "value", "scale", "enc_e", "slow_gain_mv_fc", "slow_peak_us",
                       "enc_change_pct", "slow_gain_change_pct", "slow_peak_change_pct")
ELECTRON = 1.602176634e-19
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
        # a deck's post script prints into post.log, a command bench into command.log
        self.printed_logs = {bench["name"]: "command.log" if "command" in bench else "post.log"
                             for bench in config["bench"]}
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
        (f"residual offset after trim, {samples} samples a corner", ["residual_offset"], per_corner),
        (f"raw offset before trim, {samples} samples a corner", ["raw_offset"], raw_offset_cells),
        *([(f"pulse threshold against the programmed one, {samples} samples a corner", ["pulse_threshold"],
            per_corner)] if "pulse_threshold" in run.rows else []),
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
        *([(f"programmed / pulse threshold, and rms noise, {samples} samples a corner", [], threshold_cells)]
          if "pulse_threshold" in run.rows else []),
        ("preamplifier loop gain at 100 kHz, 7 pF", ["preamp_loop_gain"]),
        ("least V_DS - V_DSAT of the devices that must be saturated", ["saturation_margin"]),
        ("slow tail against the peak, 0.05 / 0.5 nA", ["slow_undershoot_low_leakage", "slow_undershoot_high_leakage"]),
        ("second deposit 20 us after the first against a lone one, 0.05 / 0.5 nA", ["slow_pileup_low_leakage", "slow_pileup_high_leakage"]),
        ("slow gain at 122.06 keV against 59.54 keV, 0.05 / 0.5 nA", ["slow_linearity_low_leakage", "slow_linearity_high_leakage"]),
        ("ENC from the model, 7 pF, 0.05 nA", ["model_enc"]),
        ("model ENC against transistor ENC, 12 pF", ["model_agreement_12p"]),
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


def per_corner(run, names):
    """A mismatch row's spread at each corner, rather than one range over all."""
    row = run.row(names[0])
    return [corner_cell(row, corner) for corner in CORNERS]


def calib_figure(run, figure):
    """A figure that the calib bench prints for every mismatch sample, by corner."""
    return printed_figure(run, "calib", run.row("residual_offset"), figure)


def raw_offset_cells(run, names):
    """The raw offset's spread at each corner, from every sample's own print, with its sigma."""
    raw = calib_figure(run, "raw_fc")
    sigma = {value.corner: value.value for value in run.row(names[0]).values}
    cells = []
    for corner in CORNERS:
        if corner not in raw or corner not in sigma:
            raise DatasheetError(f"no raw offset at {corner}")
        cells.append(f"{spread(raw[corner], 'fC')}, sigma {number(sigma[corner])} fC")
    return cells


def threshold_cells(run, names):
    """Programmed threshold, the threshold that 0.3 us pulses see, and the fast output's noise, in fC."""
    programmed, threshold, noise = (calib_figure(run, name) for name in ("programmed_fc", "threshold_fc", "noise_fc"))
    cells = []
    for corner in CORNERS:
        if not all(corner in found for found in (programmed, threshold, noise)):
            raise DatasheetError(f"no threshold figures at {corner}")
        cells.append(f"{spread(programmed[corner], '')} / {spread(threshold[corner], 'fC')}, "
                     f"noise {spread(noise[corner], 'fC')}")
    return cells


def joined(run, names, cells_of=None):
    if cells_of is not None:
        limit = limit_text(run.row(names[0])) if names else "printed"
        return cells_of(run, names), limit, least_margin(run.row(names[0])) if names else ""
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
    specification = [line if len(line) == 3 else (*line, None) for line in specification]
    own = [line if len(line) == 3 else (*line, None) for line in own]
    listed = {name for _, names, _ in specification + own for name in names}
    unlisted = sorted(set(run.rows) - listed - set(REPEATED_ROWS))
    if unlisted:
        raise DatasheetError(f"rows {', '.join(unlisted)} of {run.name} have no place in the results tables")

    tags = {}
    for _, names, _ in specification + own:
        tag = tag_note(run, names or ["residual_offset"])
        tags[tag] = tags.get(tag, 0) + 1
    common = max(tags, key=tags.get)

    def label(text, names):
        notes = ["stretch"] if any(run.row(name).stretch for name in names) else []
        tag = tag_note(run, names or ["residual_offset"])
        notes += [] if tag == common else [tag]
        return f"{text} ({', '.join(notes)})" if notes else text

    first = []
    for text, names, cells_of in specification:
        cells, limit, least = joined(run, names, cells_of)
        first.append([label(text, names)] + cells + [limit, least])
    second = []
    for text, names, cells_of in own:
        cells, limit, _ = joined(run, names, cells_of)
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


# records

def read_record(path, columns, text_columns=(), corner=None, fewest=2):
    """Header comments and columns of a committed record; numbers as arrays, text columns as lists."""
    comments, rows, names = [], [], None
    with open(need_file(path)) as handle:
        for number_, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                words = [word.strip() for word in text.lstrip("#").split(",")]
                if names is None and tuple(words) == columns:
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
            row = {}
            for name, word in zip(names, words):
                if name in text_columns:
                    row[name] = word
                    continue
                try:
                    row[name] = float(word) if word else math.nan
                except ValueError:
                    raise DatasheetError(f"{path}:{number_}: unparsed row '{text}'") from None
            rows.append(row)
    if names is None or any(name not in names for name in columns):
        raise DatasheetError(f"{path}: columns {', '.join(columns)} expected, found {names}")
    if len(rows) < fewest:
        raise DatasheetError(f"{path}: fewer than {fewest} rows")
    if not comments:
        raise DatasheetError(f"{path}: no header line to say which run the record comes from")
    if corner is not None and not any(re.search(rf"\b{corner}\b", comment) for comment in comments):
        raise DatasheetError(f"{path}: the header does not name the corner {corner}")
    record = {}
    for name in columns:
        if name in text_columns:
            record[name] = [row[name] for row in rows]
        else:
            record[name] = np.array([row[name] for row in rows])
    return " / ".join(comments), record


def read_sweep(path, corner=None):
    """The model's ENC against detector capacitance, transistors and model."""
    comment, sweep = read_record(path, SWEEP_COLUMNS, corner=corner)
    if not all(np.all(np.isfinite(sweep[name])) for name in SWEEP_COLUMNS):
        raise DatasheetError(f"{path}: a value is not finite")
    return comment, sweep


def read_leakage(path):
    """The model's ENC against leakage at 7 pF and tt."""
    comment, record = read_record(path, LEAKAGE_COLUMNS, corner="tt")
    if not all(np.all(np.isfinite(record[name])) for name in LEAKAGE_COLUMNS):
        raise DatasheetError(f"{path}: a value is not finite")
    return comment, record


def read_sensitivity(path):
    """The noise bench's figures with each bench bias moved on its own (make sensitivity)."""
    comment, record = read_record(path, SENSITIVITY_COLUMNS, text_columns=("parameter", "value"), corner="tt")
    names = record["parameter"]
    if names.count("nominal") != 1:
        raise DatasheetError(f"{path}: one nominal row expected, found {names.count('nominal')}")
    numbers = [name for name in SENSITIVITY_COLUMNS if name not in ("parameter", "value")]
    if not all(np.all(np.isfinite(record[name])) for name in numbers):
        raise DatasheetError(f"{path}: a value is not finite")
    return comment, record


def record_generator(comment):
    """The command that a record's header names."""
    match = re.search(r"generated by (.*?); do not edit", comment)
    return match.group(1) if match else "an unnamed command"


def record_source(comment):
    """Tag and short command of a model record, from its header, for a plot's title."""
    tag = "extracted core" if "extracted" in comment else "schematic"
    command = record_generator(comment).split(" (")[0]
    return f"transistors ({tag}) and model, {command}"


def shot_noise_enc(ileak, peaking=2e-6):
    """ENC of the leakage's own shot noise through an ideal CR-RC shaper of the given peaking time."""
    return math.sqrt(math.e ** 2 / 8 * 2 * ELECTRON * ileak * peaking) / ELECTRON


# plots

def figure_axes(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    figure, axes = plt.subplots(rows, 1, figsize=(6, 4), dpi=100, squeeze=False)
    return plt, figure, [axis for line in axes for axis in line]


def save(plt, figure, path, title):
    import io
    import textwrap
    from PIL import Image

    figure.suptitle("\n".join(textwrap.wrap(title, 90)), fontsize=8)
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


def corner_list(corners):
    corners = list(corners)
    return corners[0] if len(corners) == 1 else f"{', '.join(corners[:-1])} and {corners[-1]}"


def plot_pulses(run, path):
    plt, figure, (slow_axis, fast_axis) = figure_axes(2)
    values = run.row("slow_gain").values
    for value in values:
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
    tag = run.row("slow_gain").tags()
    save(plt, figure, path, f"59.54 keV deposit, 7 pF, 0.05 nA, at {corner_list(value.corner for value in values)} "
         f"({tag}, run {run.name}, channel bench)")
    return tag


def plot_enc(sweeps, run, path):
    plt, figure, (axis,) = figure_axes()
    sources = sorted({record_source(comment) for comment, _ in sweeps.values()})
    for corner, (_, sweep) in sweeps.items():
        line, = axis.plot(sweep["cd_pf"], sweep["enc_model_e"], "-", label=f"{corner}, model")
        axis.plot(sweep["cd_pf"], sweep["enc_transistor_e"], "o", color=line.get_color(),
                  label=f"{corner}, transistors (.noise)")
    enc = run.row("enc")
    axis.axhline(enc.maximum, color="grey", linestyle="--", label=f"limit at 7 pF, {enc.maximum:g} e-")
    axis.set_xlabel("detector capacitance (pF)")
    axis.set_ylabel("ENC (e- rms)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(plt, figure, path, f"ENC against detector capacitance, 0.05 nA, at {corner_list(sweeps)} "
         f"({'; '.join(sources)})")


def plot_leakage(leakage, path):
    comment, record = leakage
    plt, figure, (axis,) = figure_axes()
    leakage = record["ileak_na"]
    axis.plot(leakage, record["enc_model_e"], "-", label="model")
    axis.plot(leakage, record["enc_transistor_e"], "o", label="transistors (.noise)")
    fine = np.linspace(min(leakage), max(leakage), 50)
    axis.plot(fine, [shot_noise_enc(current * 1e-9) for current in fine], ":", color="black",
              label="leakage shot noise alone, ideal CR-RC at 2 us")
    axis.set_xlabel("leakage (nA)")
    axis.set_ylabel("ENC (e- rms)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(plt, figure, path, f"ENC against leakage, 7 pF, at tt ({record_source(comment)})")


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
    tag = run.row("enc").tags()
    save(plt, figure, path, f"Output noise by block at {value.where} ({tag}, run {run.name}, noise bench)")
    return value, tag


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
    tag = row.tags()
    save(plt, figure, path, f"Offset after trim, every mismatch sample, at {corner_list(CORNERS)} "
         f"({tag}, run {run.name}, calib bench)")
    return tag


# pins, top level, conditions and sequence

# What each pin is and what a chip connects to it. Levels are read from the benches, so only
# the words live here.
PINS = {
    "in": ("input", "the strip, DC coupled (holes flow in)"),
    "slow": ("output", "slow shaper, to the chip's peak sampler or ADC"),
    "fast": ("output", "fast shaper, a monitor outside the channel"),
    "vth": ("input", "the chip's threshold reference"),
    "vref": ("input", "the chip's baseline reference"),
    "ibias_pre": ("current in", "a current source from vdd"),
    "ibias_rf": ("current in", "a current source from vdd"),
    "irep": ("current in", "a current source from vdd"),
    "ibias_slow": ("current in", "a current source from vdd"),
    "ibias_fast": ("current in", "a current source from vdd"),
    "ibias_disc": ("current in", "a current source from vdd"),
    "clk": ("input", "the chip's clock"),
    "rst_n": ("input", "the chip's sequencer"),
    "por_n": ("input", "the chip's power-on reset"),
    "start": ("input", "the chip's sequencer"),
    "hit": ("output", "to the chip's trigger logic"),
    "done": ("output", "to the chip's sequencer"),
    "vdd": ("supply", "the analog supply"),
    "vss": ("ground", "the analog ground"),
}

BIAS_USE = {
    "ibias_pre": "preamplifier and follower bias (pbias)",
    "ibias_rf": "rfbias copy of the input node",
    "irep": "replica of Rf in rfbias, a source of its own because no mirror bridges microamps to it",
    "ibias_slow": "slow shaper OTA",
    "ibias_fast": "fast shaper OTA",
    "ibias_disc": "discriminator and trim DAC",
}

LOGIC_NETS = {
    "l_clk": "clk after its clkbuf_2, the logic's clock",
    "l_rst_n": "rst_n after its buffer, the logic's reset",
    "l_start": "start after its buffer",
    "l_disc": "discriminator output, into the logic's two-flip-flop synchroniser",
    "l_trim4": "trim code, MSB",
    "l_trim3": "trim code",
    "l_trim2": "trim code",
    "l_trim1": "trim code",
    "l_trim0": "trim code, LSB",
    "l_cal": "compare fast with vref instead of vth, during the search",
    "l_done": "search finished, to the done pad",
    "l_mute": "keeps search steps off hit",
}

# The specification's ranges, which no bench file holds as numbers
CONDITIONS = (
    ("supply vdd", "1.62 to 1.98 V", "1.8 V"),
    ("temperature", "-40 to 85 C", "27 C"),
    ("detector capacitance", "1 to 7 pF", "7 pF"),
    ("detector leakage", "0.05 to 0.5 nA", "0.05 nA"),
)


class Sources:
    """The netlists, benches, logic and notes that the datasheet reads, with the supply of a corner."""

    def __init__(self, root=ROOT, vdd=1.8):
        def path(*parts):
            return os.path.join(root, *parts)

        self.top = integration.Netlist(path("circuits", "mastrel_top.spice"), {"vdd": vdd}, root)
        self.channel = integration.Netlist(path("circuits", "channel.spice"), {"vdd": vdd}, root)
        self.bias = integration.Netlist(path("benches", "bias.inc"), {"vdd": vdd}, root)
        self.bench = integration.Netlist(path("benches", "channel.sp"), {**self.bias.parameters, "vdd": vdd}, root)
        self.powerup = integration.Netlist(path("benches", "powerup.sp"), {"vdd": vdd}, root)
        self.detector = integration.Netlist(path("benches", "detector.inc"), {"vdd": vdd}, root)
        self.logic = integration.logic_parameters(path("logic", "calib.sv"))
        self.notes = path("doc", "design_notes.md")
        self.vdd = vdd


def si(value, unit):
    """A value with an SI prefix, such as 2 uA, 0.68 V or 500 ns."""
    value = float(f"{value:.6g}")
    for prefix, scale in (("G", 1e9), ("M", 1e6), ("k", 1e3), ("", 1), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
                          ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale or scale == 1e-15:
            if prefix == "m" and unit == "V":
                return f"{value:.3g} V"
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def bias_currents(sources):
    """Each bias pin's current from the bench bias, as its source in bias.inc sets it."""
    currents = {}
    for pin in BIAS_USE:
        name = next((words[0] for words in map(integration.split_words, sources.bias.lines)
                     if len(words) > 3 and words[2] == pin and words[1] == "vdd"), None)
        if name is None:
            raise DatasheetError(f"{sources.bias.path}: no current source from vdd into {pin}")
        currents[pin] = sources.bias.value(name, 4)
    return currents


def check_powerup_bias(sources, currents):
    """The power-up bench ramps its own bias sources; they must settle where the bench bias sits."""
    for pin, current in currents.items():
        name = next((words[0] for words in map(integration.split_words, sources.powerup.lines)
                     if len(words) > 3 and words[2] == pin and words[1] == "vdd"), None)
        if name is None:
            raise DatasheetError(f"{sources.powerup.path}: no current source into {pin}")
        final = sources.powerup.source_points(name)[-1][1]
        if abs(final - current) > 1e-6 * current:
            raise DatasheetError(f"{sources.powerup.path}: {name} settles at {si(final, 'A')} where "
                                 f"{sources.bias.name} gives {si(current, 'A')}")


def clock(sources):
    """Period, rise time and high time of the channel bench's clock."""
    fields = sources.bench.source_points("vclk")
    if len(fields) < 7:
        raise DatasheetError(f"{sources.bench.path}: vclk is not a full pulse()")
    return {"period": fields[6], "rise": fields[3], "high": fields[5]}


def sequence(sources):
    """Times of the power-up bench: supply ramp, reset release, start pulses and deposit."""
    supply = sources.powerup.source_points("vdd")
    start = sources.powerup.source_points("vstart")
    rising = [time for (time, level), (_, before) in zip(start[1:], start[:-1]) if level > before]
    falling = [time for (time, level), (_, before) in zip(start[1:], start[:-1]) if level < before]
    if not rising or not falling:
        raise DatasheetError(f"{sources.powerup.path}: no start pulse in vstart")
    reset = sources.powerup.source_points("vrst")
    releases = [time for (time, level), (_, before) in zip(reset[1:], reset[:-1]) if level > before]
    if len(releases) < 2 or len(rising) < 2:
        raise DatasheetError(f"{sources.powerup.path}: no second rst_n release and start")
    return {"ramp": supply[-1][0], "release": releases[0], "start": rising[0],
            "start_width": falling[0] - rising[0], "again": rising[1] - releases[1]}


def search_cycles(sources):
    logic = sources.logic
    return logic["BITS"] * (logic["SETTLE"] + logic["VOTES"])


def sensitivity_rows(record):
    """(parameter, nominal text, {scale: (enc, gain, peak) changes}) for each stepped parameter."""
    names = record["parameter"]
    rows = {}
    for index, name in enumerate(names):
        if name == "nominal":
            continue
        changes = tuple(float(record[column][index]) for column in
                        ("enc_change_pct", "slow_gain_change_pct", "slow_peak_change_pct"))
        rows.setdefault(name, []).append((float(record["scale"][index]), record["value"][index], changes))
    for name, steps in rows.items():
        if len(steps) != 2:
            raise DatasheetError(f"sensitivity record: {len(steps)} steps of {name} where two were expected")
        steps.sort()
    return rows


def pin_rows(run, sources, sensitivity):
    """Rows of the pin table of mastrel_top."""
    pins = sources.top.ports("mastrel_top")
    unknown = [pin for pin in pins if pin not in PINS]
    if unknown:
        raise DatasheetError(f"{sources.top.path}: pins {', '.join(unknown)} have no entry in the pin table")
    currents = bias_currents(sources)
    stepped = sensitivity_rows(sensitivity[1]) if sensitivity else {}
    parameters = sources.bias.parameters
    vref = parameters.get("vref")
    if vref is None:
        raise DatasheetError(f"{sources.bias.path}: no vref parameter")
    vth = sources.bench.value("vvth")
    timing = clock(sources)
    gain = {value.corner: value.value for value in run.row("slow_gain").values}
    power = run.row("power").values[0].value
    slow_load = sources.bench.value("cslow")
    fast_gain = {corner: values[0] for corner, values in
                 printed_figure(run, "channel", run.row("slow_gain"), "fast_gain_mv_fc").items()}
    rows = []
    for pin in pins:
        direction, driver = PINS[pin]
        if pin in currents:
            steps = stepped.get(pin)
            tolerance = (f"simulated at {steps[0][0]:g} and {steps[1][0]:g} times (tt), see Bias sensitivity"
                         if steps else "not simulated")
            rows.append([pin, direction, f"{si(currents[pin], 'A')} into the pin, {BIAS_USE[pin]}",
                         tolerance, driver, sources.bias.name])
        elif pin == "vref":
            rows.append([pin, direction, f"{si(vref, 'V')} through {si(sources.bias.value('rvref'), 'ohm')} and "
                         f"{si(sources.bias.value('cvref'), 'F')}, the baseline of slow and fast and the zero of the trim",
                         "20 mV either side in row saturation_margin and in Bias sensitivity", driver, sources.bias.name])
        elif pin == "vth":
            rows.append([pin, direction, f"{si(vth, 'V')}, {1e3 * (vth - vref):.0f} mV above vref, through "
                         f"{si(sources.bench.value('rvth'), 'ohm')} and {si(sources.bench.value('cvth'), 'F')}",
                         "the threshold is vth - vref, so vth should follow vref", driver, sources.bench.name])
        elif pin == "in":
            rows.append([pin, direction, "positive charge (2.64 fC for 59.54 keV) and the leakage, both into the pin",
                         "1 to 7 pF and 0.05 to 0.5 nA (Operating conditions)", driver,
                         f"{sources.detector.name}, the specification"])
        elif pin == "slow":
            rows.append([pin, direction, f"positive pulses above vref, {number(gain['tt'])} mV/fC at tt",
                         f"load {si(slow_load, 'F')}", driver, f"run {run.name}, {sources.bench.name}"])
        elif pin == "fast":
            rows.append([pin, direction, f"positive pulses above vref, {number(fast_gain['tt'])} mV/fC at tt",
                         "no load outside the channel in the benches", driver, f"run {run.name}"])
        elif pin == "clk":
            rows.append([pin, direction, f"0 to vdd, {si(1 / timing['period'], 'Hz')}, {si(timing['rise'], 's')} edges",
                         f"the trim search settles {sources.logic['SETTLE']} cycles a bit, set for this clock",
                         driver, sources.bench.name])
        elif pin in ("rst_n", "por_n", "start"):
            use = {"rst_n": "active low, resets the calibration logic (code 10000, cal low, done low)",
                   "por_n": "active low, closes the preamplifier's reset switch and the bias filters' bypass, and blocks "
                            "hit while low. Its release gives one hit with no deposit.",
                   "start": "a high pulse starts the trim search"}[pin]
            rows.append([pin, direction, f"0 to vdd, {use}", "see Power-up sequence", driver, sources.powerup.name])
        elif pin in ("hit", "done"):
            instance, cell = sources.channel.driver(pin)
            use = {"hit": "one high pulse a deposit above the threshold once `done` is high (the release of `por_n` "
                          "gives one hit with no deposit)",
                   "done": "high once the search has finished"}[pin]
            rows.append([pin, direction, f"0 to vdd from {cell}, {use}", "no load outside the channel in the benches",
                         driver, sources.channel.name])
        elif pin == "vdd":
            rows.append([pin, direction, f"{si(power * 1e-3 / sources.vdd, 'A')} at {sources.vdd:g} V, tt, idle, "
                         "with the bias currents", "1.62 to 1.98 V, noiseless in every noise figure (Operating conditions)",
                         driver, f"run {run.name}, row power"])
        elif pin == "vss":
            rows.append([pin, direction, "0 V", "", driver, ""])
    return rows


def logic_rows(sources):
    """Rows of the table of the channel's logic nets, which mastrel_top wires to its d_cosim instance."""
    channel_ports = sources.channel.ports("channel")
    pins = set(sources.top.ports("mastrel_top"))
    into, out = integration.bridged_nets(sources.top)
    rows = []
    for port in channel_ports:
        if port in pins:
            continue
        if port not in LOGIC_NETS:
            raise DatasheetError(f"{sources.channel.path}: port {port} is neither a pin of mastrel_top nor a logic net")
        if port in into:
            direction = "out of the channel, into the logic"
        elif port in out:
            direction = "out of the logic, into the channel"
        else:
            raise DatasheetError(f"{sources.top.path}: logic net {port} reaches no bridge")
        rows.append([port, direction, LOGIC_NETS[port]])
    return channel_ports, rows


def printed_figure(run, bench, row, figure):
    """A figure that a bench printed but no row holds, for each value's run folder, by corner."""
    if bench not in run.printed_logs:
        raise DatasheetError(f"no bench {bench} in the configuration {run.name}")
    found = {}
    for value in row.values:
        path = os.path.join(bench_folder(run, bench, value), run.printed_logs[bench])
        with open(need_file(path)) as handle:
            printed = dict(re.findall(r"^(\w+) = (\S+)$", handle.read(), re.MULTILINE))
        if figure not in printed:
            raise DatasheetError(f"{path}: no figure {figure}")
        try:
            found.setdefault(value.corner, []).append(float(printed[figure]))
        except ValueError:
            raise DatasheetError(f"{path}: unparsed figure {figure} = {printed[figure]}") from None
    return found


def pins_section(run, sources, sensitivity):
    pins = pin_rows(run, sources, sensitivity)
    channel_ports, logic = logic_rows(sources)
    return "\n\n".join([
        f"A chip instantiates `mastrel_top` ({sources.top.name}), which holds the channel and its calibration "
        f"logic. Its {len(pins)} pins are below. The channel itself (`channel`, {sources.channel.name}) has "
        f"{len(channel_ports)} ports. The {len(logic)} that are not pins of `mastrel_top` are the logic's nets, and "
        "`mastrel_top` wires them to the logic. The last column names the file or run that each level is read from.",
        table(["pin", "direction", "level or current", "tolerance or load", "connect to", "from"], pins),
        "On the channel's side every logic net ends at a kit standard cell (sky130_fd_sc_hd), so no bridge of "
        "the simulation drives an analog node.",
        table(["net", "direction", "what it carries"], logic),
    ])


def top_section(sources):
    pins = sources.top.ports("mastrel_top")
    instance = "xtop " + " ".join(pins[:-1]) + " 0 mastrel_top"
    return "\n\n".join([
        f"`{sources.top.name}` is the example top level. It includes the channel, instantiates it as `xch`, and "
        "connects the logic's nets through an input bridge, the Verilator model of the calibration logic "
        "(d_cosim) and an output bridge. The channel and power-up benches instantiate it as a chip would:",
        f"    .include ../circuits/mastrel_top.spice\n    {instance}",
        "Inner nets are then reached through the instance, for example `v(xtop.l_trim4)` for the trim code and "
        "`v(xtop.xch.amp)` for the preamplifier output. The model's library path uses `$ROOT`, which signoff fills "
        "in. Note that the bridges swing between 0 V and the `vdd` parameter, not the `vdd` pin, so in simulation "
        "`vss` must be ground and the supply must be at its parameter once the logic runs.",
    ])


def conditions_section(run, sources):
    timing = clock(sources)
    rows = [[name, span, typical] for name, span, typical in CONDITIONS]
    rows.append(["clock clk", f"{si(1 / timing['period'], 'Hz')}", f"{si(1 / timing['period'], 'Hz')}"])
    return "\n\n".join([
        "The channel is specified over these ranges. The clock is that of the benches.",
        table(["condition", "range", "typical"], rows),
        "Every noise figure assumes a noiseless `vdd`, with the strip's capacitance returned to `vss` as in the "
        "detector model. `in` follows `vdd`, because the input device's source is on `vdd`, so a voltage on `vdd` "
        "reaches the input as a charge of the strip capacitance times that voltage (1 mV on 7 pF is 7 fC). The "
        "analog supply must be filtered with this in mind.",
        f"The sign-off corners are {corner_words(run)}. They pair high passives with cold and low passives with "
        "heat. The rest of the box of supplies, temperatures and passives is run outside CI (Over the box).",
    ])


def powerup_section(run, sources, currents):
    check_powerup_bias(sources, currents)
    times = sequence(sources)
    timing = clock(sources)
    cycles = search_cycles(sources)
    search = cycles * timing["period"]
    steps = [
        ["supply and bias currents ramp up", f"0 to {si(times['ramp'], 's')}"],
        ["`por_n` and `rst_n` held low", f"until {si(times['release'], 's')}"],
        [f"`start` pulse, {si(times['start_width'], 's')}", f"{si(times['start'], 's')} or later"],
        ["calibration done", f"{cycles} clock cycles ({si(search, 's')}) and the synchroniser after `start`"],
    ]
    return "\n\n".join([
        "The chip has two resets. `por_n` closes the preamplifier's reset switch and the bias filters' bypass, "
        "and `rst_n` resets the calibration logic. The sequence below is the one that the `powerup` bench runs "
        "at every corner and at 0.05 and 0.5 nA, read from its deck.",
        table(["step", "time from the start of the supply ramp"], steps),
        "The release of `por_n` steps `amp` as the followers take it over, and this gives one hit with no deposit "
        "at every corner. The chip's trigger logic should ignore `hit` until `done` rises.",
        f"The search takes {sources.logic['BITS']} bits of {sources.logic['SETTLE']} settling and "
        f"{sources.logic['VOTES']} voting cycles each. `amp` must have settled before `start`, because the search "
        "nulls the fast baseline of that moment. The supply must be in range for at least 40 us before `por_n` "
        "rises (design notes, Power-up: the bias filters, not vgrf), and `amp` then takes about 600 us to settle "
        "(design notes, Power-up after the new amplifier). After a later `rst_n` alone the analog part is not "
        f"disturbed, so the bench starts the second search {si(times['again'], 's')} after the release of `rst_n`.",
        f"The power-up rows of the run `{run.name}` are in Results.",
    ])


# bias sensitivity and the box

def signed(percent):
    """A change in percent with its sign, and a plain 0.0 where it rounds to nothing."""
    return "0.0" if abs(percent) < 0.05 else f"{percent:+.1f}"


def sensitivity_section(run, path, sensitivity):
    comment, record = sensitivity
    rows = sensitivity_rows(record)
    nominal = record["parameter"].index("nominal")
    lines = []
    for name, steps in rows.items():
        (low_scale, low_value, low), (high_scale, high_value, high) = steps
        lines.append([f"`{name}`", f"{low_value} / {high_value}"] +
                     [f"{signed(low[index])} / {signed(high[index])} %" for index in range(3)])

    # a step that moves a figure by more than that figure's least margin over the corners
    margins = {"ENC": run.row("enc"), "slow gain": run.row("slow_gain"), "slow peaking": run.row("slow_peaking")}
    warnings, missed = [], []
    for label, index in (("ENC", 0), ("slow gain", 1), ("slow peaking", 2)):
        row = margins[label]
        worst = min((margin(row, value.value), value.corner) for value in row.values)
        if worst[0] < 0:
            missed.append(f"the {label} already misses its limit at {worst[1]}")
            continue
        for name, steps in rows.items():
            moved = max(abs(step[2][index]) for step in steps) / 100
            if moved > worst[0]:
                warnings.append(f"`{name}` moves the {label} by up to {100 * moved:.1f}% at tt, more than its "
                                f"{100 * worst[0]:.1f}% margin at {worst[1]}")
    if warnings:
        verdict = (f"Compared with the least margins of the run `{run.name}`, these steps need a tighter source: "
                   + "; ".join(warnings) + ".")
    else:
        verdict = (f"No step moves a figure by more than that figure's least margin over the corners in the run "
                   f"`{run.name}`, so a bias source within 20% (vref within 20 mV) keeps these figures inside "
                   "their limits if the corners respond as tt does.")
    if missed:
        verdict += " In that run " + " and ".join(missed) + "."
    verdict += " The steps were run at tt only, so this is an estimate, not a corner result."
    source = os.path.relpath(path, ROOT) if os.path.isabs(path) else path
    return "\n\n".join([
        f"Each bench bias was moved on its own at tt, the currents to 0.8 and 1.2 times their value and vref by "
        f"20 mV either way. The figures are from the `noise` bench at 7 pF and 0.05 nA, read from "
        f"`{source}`, whose header reads \"{comment}\". At the nominal bias it gives "
        f"{record['enc_e'][nominal]:.1f} e-, {record['slow_gain_mv_fc'][nominal]:.2f} mV/fC and "
        f"{record['slow_peak_us'][nominal]:.3f} us.",
        table(["bias", "low / high", "ENC change", "slow gain change", "slow peaking change"], lines),
        verdict,
        "The record holds no discriminator figure, because the `noise` bench does not fire the discriminator. "
        "`ibias_fast` and `ibias_disc` therefore show only their small effect on the slow output here.",
    ])


def box_section(run, sources):
    header, rows = integration.markdown_table(sources.notes, "Slow peaking over the box")
    leakages = [name for name in header if name.endswith("nA")]
    if len(leakages) != 2 or len(header) != 6:
        raise DatasheetError(f"{sources.notes}: the box table's columns are {header}")
    row = run.row("slow_peaking")
    peaks = []
    for line in rows:
        for cell in line[4:]:
            match = re.fullmatch(r"([0-9.]+) us", cell)
            if not match:
                raise DatasheetError(f"{sources.notes}: unparsed box cell '{cell}'")
            peaks.append(float(match.group(1)))
    outside = [peak for peak in peaks if not row.minimum <= peak <= row.maximum]
    # the table is rounded to 10 ns, so a figure on a limit may lie either side of it
    edge = [peak for peak in peaks if peak in (row.minimum, row.maximum)]

    def mark(cell):
        peak = float(cell.split()[0])
        return f"**{cell}**" if peak in outside else f"*{cell}*" if peak in edge else cell

    marked = [line[:4] + [mark(cell) for cell in line[4:]] for line in rows]
    cases = len(peaks)
    return "\n\n".join([
        f"`make box` runs the channel bench outside CI over the specification's box: ss and ff transistors, both "
        "supplies, both temperatures, the passives at both ends and both leakages, with the drawn cells "
        f"extracted. The table is read from the design notes (Slow peaking over the box). Every case gives one "
        f"hit. The slow peak leaves {limit_text(row)} in {len(outside)} of {cases} cases (bold) and lies on a "
        f"limit in {len(edge)} (italic), from {min(peaks):g} to {max(peaks):g} us. The table is rounded to "
        "10 ns, so the design notes, which count from the run itself, may put a case on a limit on either side.",
        table(header, marked),
        "Most of the spread comes from the passives' corner, which is fixed for a die, and temperature and "
        "leakage add to it (design notes, Slow peaking over the box). A chip that samples `slow` at a fixed delay "
        "after `hit` should therefore set that delay for each die, or use a peak detector. The slow gain stays "
        "within its limits in every case of the box, as the design notes give it. The box run gives no ENC. The "
        "miss is listed among the project's open items.",
    ])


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


def relative(path):
    return os.path.relpath(path, ROOT) if os.path.isabs(path) else path


def model_section(run, records):
    lines = []
    for name in MODEL_ROWS:
        row = run.row(name)
        lines.append([row.about, limit_text(row), *corner_cells(row), least_margin(row), row.tags()])
    sweeps, (leakage_path, (leakage_comment, leakage)) = records["sweeps"], records["leakage"]
    slopes = []
    for corner, (path, (comment, sweep)) in sweeps.items():
        inside = sweep["cd_pf"] <= 7
        fit = [np.polyfit(sweep["cd_pf"][inside], sweep[name][inside], 1)[0]
               for name in ("enc_transistor_e", "enc_model_e")]
        largest = float(np.max(np.abs(sweep["enc_error_pct"])))
        slopes.append([corner, f"`{relative(path)}`", f"{fit[0]:.1f} / {fit[1]:.1f} e-/pF",
                       f"{largest:.1f} % at {sweep['cd_pf'][int(np.argmax(np.abs(sweep['enc_error_pct'])))]:g} pF",
                       record_generator(comment)])
    highest = int(np.argmax(leakage["ileak_na"]))
    return "\n\n".join([
        f"The noise model's rows come from the `model` bench of the run `{run.name}`.",
        table(["row", "limit", *CORNERS, "least margin", "from"], lines),
        "ENC against detector capacitance is read from the model's records, one a corner. Each record's header "
        "names its corner, temperature, leakage and what was extracted. The points are the transistors' .noise ENC "
        "and the lines are the model. The slope is fitted from 1 to 7 pF, and the largest model error includes "
        "the points beyond 7 pF, which lie outside the runs that the model takes its parameters from.",
        table(["corner", "record", "slope, transistors / model", "largest model error", "generated by"], slopes),
        "![ENC against detector capacitance](datasheet_enc.png)",
        f"ENC against leakage at 7 pF and tt is read from `{relative(leakage_path)}` (\"{leakage_comment}\"). "
        f"The dotted line is the leakage's own shot noise through an ideal CR-RC shaper of 2 us, "
        f"{shot_noise_enc(leakage['ileak_na'][highest] * 1e-9):.0f} e- at {leakage['ileak_na'][highest]:g} nA, "
        "which adds in quadrature to the rest.",
        "![ENC against leakage](datasheet_leakage.png)",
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


def datasheet(run, drawn_runs, records, sources, doc_dir, commit):
    pulses_tag = plot_pulses(run, os.path.join(doc_dir, "datasheet_pulses.png"))
    noise_value, noise_tag = plot_noise(run, os.path.join(doc_dir, "datasheet_noise.png"))
    trim_tag = plot_trim(run, os.path.join(doc_dir, "datasheet_trim.png"))
    plot_enc({corner: record for corner, (_, record) in records["sweeps"].items()}, run,
             os.path.join(doc_dir, "datasheet_enc.png"))
    plot_leakage(records["leakage"][1], os.path.join(doc_dir, "datasheet_leakage.png"))
    common, specification, own = results_tables(run)
    samples = samples_per_corner(run)
    sensitivity_path, sensitivity = records["sensitivity"]
    currents = bias_currents(sources)

    sections = [
        f"<!-- Generated by `{COMMAND}` (doc/make_datasheet.py) from the sign-off runs named below; "
        "edit the generator, not this file. -->",
        "# mastrel datasheet",
        "mastrel is one readout channel for a silicon-strip gamma-ray spectrometer in SKY130. A "
        "charge-sensitive preamplifier with a replica-biased MOSFET feedback resistor drives a slow "
        "(2 us) and a fast (0.3 us) CR-RC shaper, and a discriminator on the fast output trims its own "
        "offset at power-up.",
        f"Every figure below comes from the sign-off run {run.identity()}, read from `{run.folder}` by "
        f"`{COMMAND}` at the tree's commit {commit}, or from a committed record that it names. Each one says "
        "whether it was simulated on the schematic, on the extracted layout, with the drawn cells extracted and "
        "the rest schematic (extracted core), or comes from the noise model. The extraction adds a fringe "
        "capacitance between `in` and `fb` to the drawn Cf, so the extracted slow gain is lower than the "
        "schematic's (design notes, Cf in the extraction).",
        "## Pins",
        pins_section(run, sources, sensitivity),
        "## Example top level",
        top_section(sources),
        "## Operating conditions",
        conditions_section(run, sources),
        f"Mismatch rows run {samples} samples a corner with a fixed seed.",
        "## Power-up sequence",
        powerup_section(run, sources, currents),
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
        model_section(run, records),
        "## Trim",
        f"Discriminator offset after trim, referred to the input through the fast gain, for every mismatch "
        f"sample of the `calib` bench of the run `{run.name}` ({trim_tag}). The dashed lines are the limit.",
        "![trim residuals](datasheet_trim.png)",
        "## Bias sensitivity",
        sensitivity_section(run, sensitivity_path, sensitivity),
        "## Over the box",
        box_section(run, sources),
        "## Drawn core",
        drawn_section(drawn_runs, doc_dir),
        "## Rows as judged",
        f"Every row of the configuration `{run.name}` with its status in the run.",
        spec_table(run),
        "## Every value",
        every_value(run),
    ]
    return "\n\n".join(sections) + "\n"


def read_records(folder, sensitivity_path):
    """The model's sweeps at every corner, its leakage record and the bias sensitivity, each required."""
    sweeps = {}
    for corner in CORNERS:
        path = os.path.join(folder, f"sweep_{corner}.csv")
        sweeps[corner] = (path, read_sweep(path, corner=corner))
    leakage = os.path.join(folder, "leakage_tt.csv")
    return {"sweeps": sweeps, "leakage": (leakage, read_leakage(leakage)),
            "sensitivity": (sensitivity_path, read_sensitivity(sensitivity_path))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/mastrel", help="the channel's sign-off output folder")
    parser.add_argument("--drawn", action="append", help="a drawn cell's sign-off output folder (repeatable)")
    parser.add_argument("--config-dir", default="signoff", help="where NAME.toml of each run lives")
    parser.add_argument("--records", default="model/records", help="the model's sweep_CORNER.csv and leakage_tt.csv")
    parser.add_argument("--sensitivity", default="doc/records/sensitivity_tt.csv", help="make sensitivity's record")
    parser.add_argument("--root", default=ROOT, help="tree whose netlists, benches and notes are read")
    parser.add_argument("--doc", default="doc", help="folder of the datasheet, its plots and the cell pictures")
    parser.add_argument("--readme", default="README.md", help="README whose results block is replaced")
    parser.add_argument("--commit", help="the commit to name, instead of the tree's")
    arguments = parser.parse_args(argv)
    drawn = arguments.drawn or ["build/signoff/preamp", "build/signoff/rfbias"]
    try:
        run = Run(arguments.run, arguments.config_dir)
        drawn_runs = [Run(folder, arguments.config_dir) for folder in drawn]
        records = read_records(arguments.records, arguments.sensitivity)
        sources = Sources(arguments.root, vdd=float(run.corners["tt"]["vdd"]))
        commit = arguments.commit or tree_commit()
        with open(need_file(arguments.readme)) as handle:
            readme = replace_results(handle.read(), readme_block(run, commit))
        text = datasheet(run, drawn_runs, records, sources, arguments.doc, commit)
    except (DatasheetError, measure.MeasureError, integration.SourceError) as error:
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
