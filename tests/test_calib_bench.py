import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import calib  # noqa: E402
import measure  # noqa: E402


def test_inline_reads_nested_relative_includes_and_sets_root(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "top.sp").write_text("title\n.include sub/middle.inc\nr1 a 0 1\n")
    (tmp_path / "sub" / "middle.inc").write_text(".include ../leaf.inc\n.model m d_cosim simulation=\"$ROOT/x.so\"\n")
    (tmp_path / "leaf.inc").write_text("r2 b 0 2\n")
    lines = calib.inline(str(tmp_path / "top.sp"))
    assert lines == ["title", "r2 b 0 2", f".model m d_cosim simulation=\"{calib.ROOT}/x.so\"", "r1 a 0 1"]


def test_inline_keeps_absolute_includes(tmp_path):
    (tmp_path / "top.sp").write_text("title\n.include /opt/kit/models.spice\n")
    assert calib.inline(str(tmp_path / "top.sp"))[1] == ".include /opt/kit/models.spice"


def test_inline_fails_on_a_missing_include_and_on_a_loop(tmp_path):
    (tmp_path / "top.sp").write_text("title\n.include nowhere.inc\n")
    with pytest.raises(measure.MeasureError, match="no such file"):
        calib.inline(str(tmp_path / "top.sp"))
    (tmp_path / "loop.sp").write_text("title\n.include loop.sp\n")
    with pytest.raises(measure.MeasureError, match="includes itself"):
        calib.inline(str(tmp_path / "loop.sp"))


def test_compose_sets_parameters_after_the_deck_and_ahead_of_its_control_block(tmp_path, monkeypatch):
    (tmp_path / "deck.sp").write_text("title\n.param cd=7p\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(calib, "BENCHES", str(tmp_path))
    lines = calib.compose("deck.sp", "/run/header.spice", "/run/cells.spice", {"cd": "1p"}).splitlines()
    assert lines[:3] == ["title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert lines.index(".param cd=7p") < lines.index(".param cd=1p") < lines.index(".control")


def test_simulate_fails_on_an_error_in_the_log(tmp_path, monkeypatch):
    class Done:
        returncode = 0

    def fake_run(command, cwd, stdout, stderr):
        stdout.write("Error: no such vector fast\n")
        return Done()

    monkeypatch.setattr(measure.subprocess, "run", fake_run)
    with pytest.raises(measure.MeasureError, match="Error"):
        measure.simulate(str(tmp_path), "deck", "title\n.end\n")
