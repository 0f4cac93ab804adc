import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import make_datasheet as datasheet  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CONFIG = os.path.join(CASES, "datasheet_signoff")
RUN = os.path.join(CASES, "datasheet_run")
PULSE_CONFIG = os.path.join(CASES, "datasheet_pulse_signoff")
PULSE_RUN = os.path.join(CASES, "datasheet_pulse_run")
RECORDS = os.path.join(CASES, "datasheet_records")
SENSITIVITY = os.path.join(CASES, "sensitivity_tt.csv")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(folder=RUN):
    return datasheet.Run(folder, CONFIG)


def run_with(tmp_path, values):
    """The test run with another values.csv in its place."""
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    shutil.copy(os.path.join(CASES, values), folder / "spec" / "values.csv")
    return str(folder)


# cells, limits and tags

def test_corner_cells():
    run = load()
    assert datasheet.corner_cells(run.row("enc")) == ["166.7 e-", "141.4 e-", "196.6 e-"]
    assert datasheet.corner_cells(run.row("slow_gain")) == ["22.08 mV/fC", "14.50 mV/fC", "21.27 mV/fC"]
    assert datasheet.corner_cells(run.row("preamp_phase_margin")) == ["85 / 91 deg", "85 / 90 deg", "89 / 72 deg"]
    assert datasheet.corner_cells(run.row("detector_shot_noise")) == ["1.000", "1.000", "0.990"]


def test_sample_and_statistic_rows():
    run = load()
    assert datasheet.corner_cells(run.row("residual_offset")) == ["-0.210 to 0.160 fC over all", "", ""]
    assert datasheet.corner_cells(run.row("raw_offset")) == ["sigma 0.0820 to 0.146 fC over the corners", "", ""]
    assert datasheet.corner_cell(run.row("residual_offset"), "ss_cold") == "-0.210 to 0.0662 fC"


def test_limits():
    run = load()
    assert datasheet.limit_text(run.row("enc")) == "at most 250 e-"
    assert datasheet.limit_text(run.row("slow_gain")) == "15 to 30 mV/fC"
    assert datasheet.limit_text(run.row("preamp_phase_margin")) == "at least 55 deg"
    assert datasheet.limit_text(run.row("residual_offset")) == "+-0.3 fC"
    assert datasheet.limit_text(run.row("raw_offset")) == "printed"


def test_tags_come_from_the_netlist_column():
    run = load()
    assert run.row("enc").tags() == "extracted"
    # tt's run folder holds an extracted preamp, which signoff's column calls schematic
    assert run.row("slow_gain").tags() == "extracted and extracted core and schematic"
    assert run.describe("extracted core") == "figures of runs with preamp extracted by Magic and the other cells as schematics"
    assert run.row("detector_shot_noise").tags() == "schematic"
    # the model bench's figures are the model's, whatever netlist the run names
    assert run.row("model_enc").tags() == "model"


def test_least_margin_picks_the_worst_in_either_order():
    run = load()
    expected = {
        "enc": "21% (ff_hot)",
        "slow_gain": "missed by 3.3% (ss_cold)",
        "preamp_phase_margin": "30% (ff_hot)",
        "residual_offset": "30% (ss_cold)",
        "raw_offset": "",
        "detector_shot_noise": "1% (ff_hot)",
    }
    for name, text in expected.items():
        row = run.row(name)
        assert datasheet.least_margin(row) == text, name
        row.values.reverse()
        assert datasheet.least_margin(row) == text, name


def test_status_and_identity():
    run = load()
    assert run.row("slow_gain").status == "fail"
    assert run.identity() == "`mastrel` (signoff 1.6c, verdict OPEN, its 0 inputs as in the tree)"


# inputs that must fail

@pytest.mark.parametrize("values, message", [
    ("datasheet_bad_where.csv", "unparsed place"),
    ("datasheet_bad_value.csv", "unparsed value"),
    ("datasheet_bad_netlist.csv", "unknown netlist 'routed'"),
    ("datasheet_short_line.csv", "4 fields where 5 were expected"),
    ("datasheet_missing_row.csv", "no value for row slow_gain"),
])
def test_bad_values_fail(tmp_path, values, message):
    folder = run_with(tmp_path, values)
    with pytest.raises(datasheet.DatasheetError, match=message):
        load(folder)


def test_missing_values_file_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    os.remove(folder / "spec" / "values.csv")
    with pytest.raises(datasheet.DatasheetError, match="values.csv: no such file"):
        load(str(folder))


def test_missing_report_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    os.remove(folder / "report.json")
    with pytest.raises(datasheet.DatasheetError, match="report.json: no such file"):
        load(str(folder))


def test_row_outside_the_tables_fails():
    with pytest.raises(datasheet.DatasheetError, match="no row function"):
        datasheet.results_tables(load())


# model records

def test_sweep():
    comment, sweep = datasheet.read_sweep(os.path.join(CASES, "datasheet_sweep.csv"))
    assert comment == "ENC against detector capacitance at tt, 0.05 nA"
    assert list(sweep["cd_pf"]) == [1, 4, 7]
    assert list(sweep["enc_model_e"]) == [66.1, 116.0, 160.2]


def test_missing_sweep_names_the_file(tmp_path):
    missing = str(tmp_path / "model" / "records" / "sweep.csv")
    with pytest.raises(datasheet.DatasheetError, match="sweep.csv: no such file"):
        datasheet.read_sweep(missing)


def test_garbled_sweep_fails():
    with pytest.raises(datasheet.DatasheetError, match="unparsed row"):
        datasheet.read_sweep(os.path.join(CASES, "datasheet_sweep_garbled.csv"))


@pytest.mark.parametrize("missing", ["sweep_tt.csv", "sweep_ss_cold.csv", "sweep_ff_hot.csv", "leakage_tt.csv"])
def test_missing_model_record_stops_the_datasheet(tmp_path, capsys, missing):
    records = tmp_path / "records"
    shutil.copytree(RECORDS, records)
    os.remove(records / missing)
    readme = tmp_path / "README.md"
    shutil.copy(os.path.join(CASES, "datasheet_readme.md"), readme)
    before = readme.read_text()
    status = datasheet.main(["--run", RUN, "--drawn", RUN, "--config-dir", CONFIG, "--commit", "0000000",
                             "--records", str(records), "--sensitivity", SENSITIVITY, "--doc", str(tmp_path),
                             "--readme", str(readme)])
    assert status == 1
    assert f"{records / missing}: no such file" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()
    assert readme.read_text() == before


def test_missing_waveforms_stop_the_datasheet(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="channel.*no such (run folder|file)"):
        datasheet.plot_pulses(load(), str(tmp_path / "pulses.png"))


# README block

def test_readme_block_replaced():
    with open(os.path.join(CASES, "datasheet_readme.md")) as handle:
        text = handle.read()
    block = f"{datasheet.README_BEGIN}\nnew table\n{datasheet.README_END}"
    result = datasheet.replace_results(text, block)
    assert "old table" not in result
    assert result.startswith("# mastrel\n\nA line above.\n\n## Results\n\n<!-- results begin -->\nnew table\n")
    assert result.endswith("<!-- results end -->\n\nThe text after.\n")


@pytest.mark.parametrize("text", [
    "no markers at all\n",
    "<!-- results begin -->\nonly the first\n",
    "<!-- results end -->\nreversed\n<!-- results begin -->\n",
    "<!-- results begin -->\n<!-- results begin -->\n<!-- results end -->\n",
])
def test_readme_without_markers_fails(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_results(text, "block")


def test_sweep_without_header_fails():
    with pytest.raises(datasheet.DatasheetError, match="no header line"):
        datasheet.read_sweep(os.path.join(CASES, "datasheet_sweep_no_header.csv"))


# noise by block

def spectra(total_scale=1.0):
    frequency = np.array([1e2, 1e4, 1e6])
    preamp, shot, fast = np.array([4.0, 3.0, 1.0]), np.array([2.0, 1.0, 0.1]), np.array([0.5, 0.5, 0.5])
    total = np.sqrt(preamp ** 2 + shot ** 2 + fast ** 2) * total_scale
    return {
        "frequency": frequency,
        "inoise_spectrum": total / 1e6,
        "onoise_spectrum": total,
        "onoise.m.xch.xpre.x36.msky130_fd_pr__pfet_01v8_lvt": preamp,
        "onoise.m.xch.xpre.x36.msky130_fd_pr__pfet_01v8_lvt.id": preamp,
        "onoise_rshot": shot,
        "onoise_r.xch.xfast.xr1_0.x0.rbody": fast,
        "onoise_r.xch.xfast.xr1_0.x0.rbody_thermal": fast,
    }, (preamp, shot, fast)


def test_noise_blocks():
    vectors, (preamp, shot, fast) = spectra()
    _, total, blocks = datasheet.block_spectra(vectors)
    assert sorted(blocks) == ["leakage shot noise", "preamp", "rest of the channel"]
    assert np.allclose(blocks["preamp"], preamp)
    assert np.allclose(blocks["leakage shot noise"], shot)
    assert np.allclose(blocks["rest of the channel"], fast)


def test_noise_blocks_that_miss_the_total_fail():
    vectors, _ = spectra(total_scale=1.5)
    with pytest.raises(datasheet.DatasheetError, match="do not add up"):
        datasheet.block_spectra(vectors)


# model records at three corners and against leakage

def test_records_at_every_corner():
    records = datasheet.read_records(RECORDS, SENSITIVITY)
    assert sorted(records["sweeps"]) == sorted(datasheet.CORNERS)
    _, (_, sweep) = records["sweeps"]["ff_hot"]
    assert list(sweep["cd_pf"]) == [1, 4, 7, 12]
    assert list(sweep["enc_transistor_e"]) == [80.0, 140.1, 196.6, 290.4]
    _, (_, leakage) = records["leakage"]
    assert list(leakage["ileak_na"]) == [0.05, 0.2, 0.5]


def test_sweep_of_another_corner_fails(tmp_path):
    records = tmp_path / "records"
    shutil.copytree(RECORDS, records)
    shutil.copy(records / "sweep_tt.csv", records / "sweep_ss_cold.csv")
    with pytest.raises(datasheet.DatasheetError, match="does not name the corner ss_cold"):
        datasheet.read_records(str(records), SENSITIVITY)


def test_record_source_for_plot_titles():
    comment, _ = datasheet.read_sweep(os.path.join(RECORDS, "sweep_tt.csv"))
    assert datasheet.record_source(comment) == "transistors (extracted core) and model, a test case written by hand"
    assert datasheet.record_source("generated by make sweep (signoff sim ...); do not edit / tt, schematic") == \
        "transistors (schematic) and model, make sweep"


def test_shot_noise_of_the_leakage():
    # 2 q I through an ideal CR-RC of 2 us: about 108 e- at 0.5 nA, and a tenth of the current
    # gives sqrt(10) less
    assert datasheet.shot_noise_enc(0.5e-9) == pytest.approx(107.5, abs=0.5)
    assert datasheet.shot_noise_enc(0.05e-9) == pytest.approx(107.5 / 10 ** 0.5, abs=0.3)


def test_plots_are_written(tmp_path):
    records = datasheet.read_records(RECORDS, SENSITIVITY)
    datasheet.plot_enc({corner: record for corner, (_, record) in records["sweeps"].items()}, load(),
                       str(tmp_path / "enc.png"))
    datasheet.plot_leakage(records["leakage"][1], str(tmp_path / "leakage.png"))
    assert (tmp_path / "enc.png").stat().st_size > 1000
    assert (tmp_path / "leakage.png").stat().st_size > 1000


# sensitivity record

def test_sensitivity_rows():
    _, record = datasheet.read_sensitivity(SENSITIVITY)
    rows = datasheet.sensitivity_rows(record)
    assert list(rows) == ["ibias_pre", "ibias_rf", "irep", "ibias_slow", "ibias_fast", "ibias_disc", "vref"]
    (low, low_value, low_changes), (high, high_value, high_changes) = rows["ibias_pre"]
    assert (low, low_value, high, high_value) == (0.8, "8u", 1.2, "12u")
    assert low_changes == (3.44, 0.44, 1.67)
    assert high_changes == (-0.66, -0.85, -1.59)


def test_sensitivity_without_nominal_fails(tmp_path):
    path = tmp_path / "sensitivity_tt.csv"
    lines = open(SENSITIVITY).read().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("nominal")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="one nominal row"):
        datasheet.read_sensitivity(str(path))


def test_sensitivity_section_compares_with_the_margins():
    text = datasheet.sensitivity_section(load(PULSE_RUN, PULSE_CONFIG), SENSITIVITY, datasheet.read_sensitivity(SENSITIVITY))
    assert "| `ibias_pre` | 8u / 12u | +3.4 / -0.7 % | +0.4 / -0.8 % | +1.7 / -1.6 % |" in text
    # the slow peak's margin at ss_cold (2.4%) is larger than any step's move; the case run
    # misses the slow gain at ss_cold, which is said rather than compared
    assert "`ibias_pre` moves the slow peaking" not in text
    assert "the slow gain already misses its limit at ss_cold" in text


# pins, top level, conditions and sequence from a copy of the tree

TREE_FILES = ("circuits/mastrel_top.spice", "circuits/channel.spice", "benches/bias.inc", "benches/channel.sp",
              "benches/powerup.sp", "benches/detector.inc", "logic/calib.sv", "doc/design_notes.md")


def tree(tmp_path, change=None):
    for name in TREE_FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(ROOT, name), tmp_path / name)
    if change:
        name, old, new = change
        text = (tmp_path / name).read_text()
        assert old in text
        (tmp_path / name).write_text(text.replace(old, new))
    return datasheet.Sources(str(tmp_path))


def load(folder=RUN, config=CONFIG):
    return datasheet.Run(folder, config)


def pin_table(tmp_path, change=None):
    rows = datasheet.pin_rows(load(PULSE_RUN, PULSE_CONFIG), tree(tmp_path, change),
                              datasheet.read_sensitivity(SENSITIVITY))
    return {row[0]: row for row in rows}


def test_pins_read_from_the_benches(tmp_path):
    pins = pin_table(tmp_path, ("benches/bias.inc", "ibias_disc=4u", "ibias_disc=6u"))
    assert len(pins) == 19
    assert pins["ibias_disc"][2].startswith("6 uA into the pin")
    assert pins["irep"][2].startswith("1 nA into the pin")
    assert pins["vth"][2].startswith("0.68 V, 30 mV above vref")
    assert pins["clk"][2].startswith("0 to vdd, 2 MHz, 2 ns edges")
    assert pins["fast"][2] == "positive pulses above vref, 21.16 mV/fC at tt"
    assert pins["slow"][3] == "load 1 pF"
    assert pins["hit"][2].startswith("0 to vdd from sky130_fd_sc_hd__and3b_2")
    assert pins["vdd"][2].startswith("277 uA at 1.8 V")
    assert pins["ibias_pre"][3].startswith("simulated at 0.8 and 1.2 times")


def test_pin_without_an_entry_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="pins test_out have no entry"):
        pin_table(tmp_path, ("circuits/mastrel_top.spice", "+ vdd vss\n", "+ test_out vdd vss\n"))


def test_logic_nets(tmp_path):
    ports, rows = datasheet.logic_rows(tree(tmp_path))
    assert len(ports) == 31
    nets = {row[0]: row[1] for row in rows}
    assert len(nets) == 12
    assert nets["l_disc"] == "out of the channel, into the logic"
    assert nets["l_trim4"] == "out of the logic, into the channel"


def test_logic_net_without_a_bridge_fails(tmp_path):
    sources = tree(tmp_path, ("circuits/mastrel_top.spice", "[l_mute l_done", "[l_spare l_done"))
    with pytest.raises(datasheet.DatasheetError, match="l_mute reaches no bridge"):
        datasheet.logic_rows(sources)


def test_powerup_sequence(tmp_path):
    times = datasheet.sequence(tree(tmp_path))
    assert times["ramp"] == pytest.approx(10e-6)
    assert times["release"] == pytest.approx(50e-6, rel=1e-3)
    assert times["start"] == pytest.approx(650e-6, rel=1e-3)
    assert times["start_width"] == pytest.approx(1e-6, rel=1e-3)
    assert times["again"] == pytest.approx(2e-6, rel=1e-2)


def test_powerup_bias_must_match_the_bench_bias(tmp_path):
    sources = tree(tmp_path, ("benches/bias.inc", "ibias_disc=4u", "ibias_disc=6u"))
    with pytest.raises(datasheet.DatasheetError, match="idisc settles at 4 uA where benches/bias.inc gives 6 uA"):
        datasheet.check_powerup_bias(sources, datasheet.bias_currents(sources))


def test_box_section_counts_the_cases_outside(tmp_path):
    text = datasheet.box_section(load(PULSE_RUN, PULSE_CONFIG), tree(tmp_path))
    assert "in 13 of 34 cases (bold) and lies on a limit in 1 (italic), from 1.21 to 2.94 us" in text
    assert "**1.21 us**" in text and "*1.50 us*" in text and "| 2.13 us |" in text


def test_garbled_box_table_fails(tmp_path):
    sources = tree(tmp_path, ("doc/design_notes.md", "| 2.13 us | 1.77 us |", "| 2.13 us | fast |"))
    with pytest.raises(datasheet.DatasheetError, match="unparsed box cell 'fast'"):
        datasheet.box_section(load(PULSE_RUN, PULSE_CONFIG), sources)


# calibration rows of the README

def test_offset_and_threshold_cells():
    run = load(PULSE_RUN, PULSE_CONFIG)
    assert datasheet.raw_offset_cells(run, ["raw_offset"]) == [
        "-0.150 to 0.120 fC, sigma 0.0820 fC", "-0.0500 to 0.210 fC, sigma 0.105 fC",
        "-0.300 to 0.0100 fC, sigma 0.146 fC"]
    assert datasheet.per_corner(run, ["pulse_threshold"]) == ["-0.120 to 0.0500 fC", "0.0200 to 0.210 fC",
                                                             "-0.250 to -0.0300 fC"]
    assert datasheet.threshold_cells(run, [])[0] == "1 / 0.880 to 1.050 fC, noise 0.0500 to 0.0520 fC"
    assert datasheet.least_margin(run.row("pulse_threshold")) == "17% (ff_hot)"


def test_pulse_rows_only_where_configured():
    specification, own = datasheet.readme_rows(load(PULSE_RUN, PULSE_CONFIG))
    assert any(line[1] == ["pulse_threshold"] for line in specification)
    assert any(line[0].startswith("programmed / pulse threshold") for line in own)
    specification, own = datasheet.readme_rows(load())
    assert not any("pulse_threshold" in line[1] for line in specification)


def test_missing_threshold_print_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(PULSE_RUN, folder)
    log = folder / "spec" / "calib" / "ss_cold_cd_7p_ileak_0.05n_sample_2" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("noise_fc")))
    with pytest.raises(datasheet.DatasheetError, match="sample_2/command.log: no figure noise_fc"):
        datasheet.threshold_cells(load(str(folder), PULSE_CONFIG), [])


def test_step_beyond_a_margin_is_named(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(PULSE_RUN, folder)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("slow_peaking,ss_cold cd=7p ileak=0.05n,2.441",
                                                 "slow_peaking,ss_cold cd=7p ileak=0.05n,2.49"))
    text = datasheet.sensitivity_section(load(str(folder), PULSE_CONFIG), SENSITIVITY,
                                         datasheet.read_sensitivity(SENSITIVITY))
    assert "`ibias_pre` moves the slow peaking by up to 1.7% at tt, more than its 0.4% margin at ss_cold" in text
    assert "`ibias_fast` moves the slow peaking" not in text


# the whole datasheet from a synthetic run of the project's own configuration

def where_strings(spec, corners):
    """Places as signoff writes them: corner, parameters in name order, sample or statistic."""
    import itertools
    at = spec.get("at", {})
    names = sorted(at)
    choices = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    places = []
    for corner in spec.get("corners", corners):
        for combination in itertools.product(*choices):
            base = " ".join([corner] + [f"{name}={value}" for name, value in zip(names, combination)])
            if "statistic" in spec:
                places.append(f"{base}, {spec['statistic']} of {spec['samples']} samples")
            elif "samples" in spec:
                places += [f"{base} sample {sample}" for sample in (1, 2)]
            else:
                places.append(base)
    return places


def synthetic_run(tmp_path):
    import json
    import test_measure

    config = datasheet.read_config(os.path.join(ROOT, "signoff", "mastrel.toml"))
    corners = [corner["name"] for corner in config["corner"]]
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for spec in config["spec"]:
        low, high = spec.get("min"), spec.get("max")
        value = (low + high) / 2 if low is not None and high is not None else \
            (high * 0.8 if high else low * 1.2 if low else 1.0)
        for place in where_strings(spec, corners):
            lines.append(f"{spec['name']},\"{place}\",{value:g},{spec.get('unit', '')},extracted")
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    figures = {"preamp.area_um2": 25258, "pbias.area_um2": 19979, "rfbias.area_um2": 1309}
    items = [{"name": spec["name"], "status": "pass", "text": ""} for spec in config["spec"]]
    (folder / "report.json").write_text(json.dumps({
        "version": "test", "name": "mastrel", "verdict": "OPEN", "inputs": {}, "figures": figures,
        "checks": {"spec": {"status": "open", "items": items}}}))

    for corner in corners:
        channel = folder / "spec" / "channel" / f"{corner}_cd_7p_ileak_0.05n"
        channel.mkdir(parents=True)
        test_measure.write(channel / "channel.dat", test_measure.channel_waveforms(21.5, 30.0))
        (channel / "post.log").write_text("fast_gain_mv_fc = 30\n")
        for sample in (1, 2):
            calib = folder / "spec" / "calib" / f"{corner}_cd_7p_ileak_0.05n_sample_{sample}"
            calib.mkdir(parents=True)
            (calib / "command.log").write_text(f"raw_fc = {0.1 * sample}\nresidual_fc = 0.01\nprogrammed_fc = 1\n"
                                            "threshold_fc = 1.05\nthreshold_error_fc = 0.05\nnoise_fc = 0.05\n")

    # output noise of the input device and the leakage, whose powers add up to the total
    noise = folder / "spec" / "noise" / "tt_cd_7p_ileak_0.05n"
    noise.mkdir(parents=True)
    names = ["frequency", "inoise_spectrum", "onoise.m.xch.xpre.x36.msky130_fd_pr__pfet_01v8_lvt", "onoise_rshot",
             "onoise_spectrum"]
    rows = [(frequency, 1e-12, 4e-7, 3e-7, 5e-7) for frequency in (1e2, 1e4, 1e6)]
    text = ["Title: test", "Plotname: noise", "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}",
            "Variables:"] + [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)] + ["Values:"]
    for index, row in enumerate(rows):
        text += [f" {index}\t{row[0]:g}"] + [f"\t{value:g}" for value in row[1:]]
    (noise / "noise_device_spectra.raw").write_text("\n".join(text) + "\n")
    return str(folder)


def test_whole_datasheet(tmp_path):
    run = synthetic_run(tmp_path)
    doc = tmp_path / "doc"
    doc.mkdir()
    for cell in datasheet.DRAWN_CELLS:
        (doc / f"{cell}.png").write_bytes(b"")
    readme = tmp_path / "README.md"
    shutil.copy(os.path.join(CASES, "datasheet_readme.md"), readme)
    status = datasheet.main(["--run", run, "--drawn", run, "--config-dir", os.path.join(ROOT, "signoff"),
                             "--commit", "0000000", "--records", RECORDS, "--sensitivity", SENSITIVITY,
                             "--doc", str(doc), "--readme", str(readme)])
    assert status == 0
    text = (doc / "datasheet.md").read_text()
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert headings[:5] == ["## Pins", "## Example top level", "## Operating conditions", "## Power-up sequence",
                            "## Results"]
    for section in ("## Bias sensitivity", "## Over the box", "## Noise model"):
        assert section in headings
    for plot in ("pulses", "noise", "trim", "enc", "leakage"):
        assert (doc / f"datasheet_{plot}.png").stat().st_size > 1000
    assert "| `ibias_disc` | 3.2u / 4.8u |" in text
    assert "xtop in slow fast vth vref" in text
    assert "<!-- results begin -->" in readme.read_text()


# values of the netlists

@pytest.mark.parametrize("text, expected", [
    ("10u", 10e-6), ("1k", 1e3), ("0.65", 0.65), ("{vref + 0.030}", 0.68), ("{tstart+2n}", 650.002e-6),
    ("{0.5*vdd}", 0.9), ("{-vref}", -0.65),
])
def test_spice_values(text, expected):
    parameters = {"vref": 0.65, "tstart": 650e-6, "vdd": 1.8}
    assert datasheet.integration.evaluate(text, parameters, "case") == pytest.approx(expected)


@pytest.mark.parametrize("text, message", [
    ("{vth + 1}", "unknown parameter vth"), ("{vref ** 2}", "unsupported expression"), ("{vref +}", "unparsed"),
    ("ten", "not a SPICE number"),
])
def test_bad_spice_values_fail(text, message):
    with pytest.raises(datasheet.integration.SourceError, match=message):
        datasheet.integration.evaluate(text, {"vref": 0.65}, "case")
