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


def test_missing_model_file_stops_the_datasheet(tmp_path, capsys):
    readme = tmp_path / "README.md"
    shutil.copy(os.path.join(CASES, "datasheet_readme.md"), readme)
    before = readme.read_text()
    status = datasheet.main(["--run", RUN, "--drawn", RUN, "--config-dir", CONFIG, "--commit", "0000000",
                             "--sweep", str(tmp_path / "sweep.csv"), "--doc", str(tmp_path),
                             "--readme", str(readme)])
    assert status == 1
    assert f"{tmp_path / 'sweep.csv'}: no such file" in capsys.readouterr().err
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
