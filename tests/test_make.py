import json
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import summary  # noqa: E402

CHECK = os.path.join(ROOT, "tools", "check_setting.py")


def check(kind, name, value):
    return subprocess.run([sys.executable, CHECK, kind, f"{name}={value}"], capture_output=True, text=True)


def dry_run(*goals):
    """The commands make would run, without running them.

    The caller's MAKEFLAGS are left out, so that the settings of a surrounding make test do not leak in.
    """
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "-n", "--no-print-directory", *goals], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


# detector capacitance

@pytest.mark.parametrize("value", ["1p", "3.5p", "7p", "7.0p"])
def test_capacitance_in_range(value):
    result = check("capacitance", "CD", value)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""


@pytest.mark.parametrize("value", ["0", "0p", "0.5p", "8p", "7.01p", "abc", "", "3,5p", "3.5pF", "3.5.p", "-1p", "1p "])
def test_capacitance_refused(value):
    result = check("capacitance", "CD", value)
    assert result.returncode != 0
    assert "CD" in result.stderr
    assert "Traceback" not in result.stderr


def test_capacitance_message():
    assert "outside the detector's range of 1p to 7p" in check("capacitance", "CD", "8p").stderr
    assert "is not a capacitance" in check("capacitance", "CD", "abc").stderr


@pytest.mark.parametrize("value", ["1p,2p,3p,4p,5p,6p,7p", "3.5p", "1p,7p"])
def test_capacitance_list(value):
    assert check("capacitances", "SWEEP_CD", value).returncode == 0


@pytest.mark.parametrize("value", ["", "1p,,7p", "1p,8p", "0,1p", "1p;7p", "1p, 7p", "1p,"])
def test_capacitance_list_refused(value):
    result = check("capacitances", "SWEEP_CD", value)
    assert result.returncode != 0
    assert "SWEEP_CD" in result.stderr


# spectral line

@pytest.mark.parametrize("value", ["am241", "co57"])
def test_line_known(value):
    assert check("line", "LINE", value).returncode == 0


@pytest.mark.parametrize("value", ["", "nokit", "Co57", "co-57", "cs137", "co57 "])
def test_line_refused(value):
    result = check("line", "LINE", value)
    assert result.returncode != 0
    assert "am241, co57" in result.stderr


@pytest.mark.parametrize("value", ["am241", "co57", "am241,co57"])
def test_line_list_known(value):
    assert check("lines", "LINE", value).returncode == 0


@pytest.mark.parametrize("value", ["", "nokit", "am241,", "am241,nokit", "am241, co57"])
def test_line_list_refused(value):
    result = check("lines", "LINE", value)
    assert result.returncode != 0
    assert "LINE" in result.stderr


# order of the make targets

@pytest.mark.parametrize("goal, setting", [
    ("noise", "CD=abc"), ("sweep", "SWEEP_CD=1p,9p"), ("spectrum", "LINE=nokit"),
])
def test_setting_checked_first(goal, setting):
    commands = [line for line in dry_run(goal, setting) if line.strip()]
    assert "tools/check_setting.py" in commands[0]


def signoff_runs(commands):
    """The configurations that the commands hand to signoff run, in order."""
    configs = []
    for line in commands:
        configs += re.findall(r"signoff run (signoff/[\w.-]+\.toml)", line)
        for listed in re.findall(r"for config in ([^;]*); do signoff run", line):
            configs += listed.split()
    return configs


def cell_configs():
    return sorted(f"signoff/{name}" for name in os.listdir(os.path.join(ROOT, "signoff"))
                  if name.endswith(".toml") and not name.endswith(".limits.toml") and name != "mastrel.toml")


def test_layout_runs_every_cell_configuration():
    assert sorted(signoff_runs(dry_run("layout"))) == cell_configs()


def test_test_runs_pytest_then_each_configuration_once():
    commands = dry_run("test")
    first_run = next(number for number, line in enumerate(commands) if "signoff run" in line)
    assert any("-m pytest" in line for line in commands[:first_run])
    assert signoff_runs(commands) == ["signoff/mastrel.toml"] + cell_configs()


# figures of a sign-off run

def write_run(root, name, report):
    os.makedirs(root / "signoff")
    (root / "signoff" / f"{name}.toml").write_text('include = "signoff/x.limits.toml"\n')
    if report is not None:
        folder = root / "build" / "signoff" / name
        os.makedirs(folder)
        (folder / "report.json").write_text(json.dumps(report))
    return f"signoff/{name}.toml"


def test_summary_of_a_run(tmp_path):
    report = {"verdict": "PASS", "figures": {"cell.area_um2": 1199.887},
              "checks": {"lvs": {"items": [{"name": "cell", "status": "pass", "text": "24 devices match"}]}}}
    lines, passed = summary.summarize(write_run(tmp_path, "cell", report), root=str(tmp_path))
    assert passed
    assert lines[0].startswith("cell: SIGNOFF PASS")
    assert any("24 devices match" in line for line in lines)
    assert lines[-1].strip() == "figures cell.area_um2=1199.9"


def test_summary_of_a_failed_run(tmp_path):
    lines, passed = summary.summarize(write_run(tmp_path, "cell", {"verdict": "FAIL"}), root=str(tmp_path))
    assert not passed


def test_summary_without_a_report(tmp_path):
    lines, passed = summary.summarize(write_run(tmp_path, "cell", None), root=str(tmp_path))
    assert not passed
    assert "no readable report" in lines[0]
