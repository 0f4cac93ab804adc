import csv
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import headroom  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CELLS = os.path.join(CASES, "headroom_cells.spice")
DECK = os.path.join(CASES, "headroom_deck.sp")
BLOCKS = {"front": "front", "ota": "ota", "comp": "comp"}
VDD = 1.8


def design():
    devices, standard, instance = headroom.load_design([CELLS, DECK], blocks=BLOCKS)
    return {device.name: device for device in devices}, standard, instance


def netlist(tmp_path, extra_cards, cell="comp"):
    """The test cells with more cards in one of them."""
    with open(CELLS) as handle:
        text = handle.read()
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(f".ends {cell}", "\n".join(extra_cards) + f"\n.ends {cell}"))
    return str(path)


# classification

ROLES = {
    "xfe.xrf": "feedback resistor or its replica",
    "xfe.xsrn": "switch",
    "xfe.xsrp": "switch",
    "xfe.xpass": "held on",
    "xfe.xsink": "required saturated",
    "xota.x0": "required saturated",
    "xota.x1": "diode-connected",
    "xota.x2": "required saturated",
    "xota.x3": "required saturated",
    "xota.x4": "diode-connected",
    "xota.x5": "required saturated",
    "xota.x6": "MOS capacitor",
    "xota.x7": "dummy",
    "xcmp.xtail": "required saturated",
    "xcmp.xbias": "diode-connected",
    "xcmp.xin_a": "required saturated",
    "xcmp.xin_b": "comparator gain node",
    "xcmp.xload_diode": "diode-connected",
    "xcmp.xload_mirror": "comparator gain node",
    "xcmp.xgain_p": "comparator gain node",
    "xcmp.xgain_n": "comparator gain node",
    "xcmp.xout_n": "logic driver",
    "xcmp.xout_p": "logic driver",
    "xcmp.xinv_n": "switch",
    "xcmp.xinv_p": "switch",
    "xcmp.xsteer": "switch",
    "xcmp.xsteer_on": "held on, gate on vdd",
    "xcmp.xunit": "switched source",
    "xcmp.xunit_x": "switched source",
}


def test_every_device_lands_where_its_nets_put_it():
    devices, _, _ = design()
    assert set(devices) == set(ROLES)
    for name, reason in ROLES.items():
        device = devices[name]
        assert device.reason.startswith(reason), (name, device.reason)
        assert device.role == (headroom.JUDGED if reason == "required saturated" else headroom.LEFT_OUT)


def test_nets_are_named_from_the_channel_down():
    devices, standard, instance = design()
    assert instance == "xch"
    assert standard == {("xbpor",), ("xipor",), ("xben",), ("xbdisc",)}
    sink = devices["xfe.xsink"]
    assert (sink.drain, sink.gate, sink.source, sink.bulk) == ("amp", "xfe.nsinkf", "xfe.ns", "vss")
    assert devices["xfe.xsrn"].gate == "l_por"
    assert devices["xcmp.xsteer"].gate == "xcmp.enb"
    assert (devices["xota.x5"].polarity, devices["xota.x0"].polarity) == ("p", "n")
    assert (devices["xota.x0"].width, devices["xota.x0"].length) == ("4", "2")


def test_a_new_copy_of_rf_and_a_pmos_resistor_are_left_out(tmp_path):
    cells = netlist(tmp_path, [
        "X9 amp vgrf copy copy sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3",
        "X10 nsink vss spare vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8",
    ], cell="front")
    devices, _, _ = headroom.load_design([cells, DECK], blocks=BLOCKS)
    reasons = {device.name: device.reason for device in devices}
    assert reasons["xfe.x9"].startswith("feedback resistor")
    assert reasons["xfe.x10"] == "held on, gate on vss"


def test_a_device_outside_the_analog_cells_fails(tmp_path):
    with open(CELLS) as handle:
        text = handle.read().replace("cw_out out vss 30f", "xstray out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(headroom.HeadroomError, match="no analog cell"):
        headroom.load_design([str(path), DECK], blocks=BLOCKS)


def test_an_unknown_subcircuit_fails(tmp_path):
    cells = netlist(tmp_path, ["xnew side bit vss mystery_cell"])
    with pytest.raises(headroom.HeadroomError, match="no subcircuit mystery_cell"):
        headroom.load_design([cells, DECK], blocks=BLOCKS)


def test_a_block_with_nothing_judged_fails():
    with pytest.raises(headroom.HeadroomError, match="no device of shaper is judged"):
        headroom.load_design([CELLS, DECK], blocks={**BLOCKS, "shaper": "shaper"})


# margins and the worst case

@pytest.mark.parametrize("vds, vdsat, expected", [
    (0.3, 0.1, 200.0),     # NMOS as drawn
    (-0.3, 0.1, 200.0),    # NMOS with drain and source swapped by the extraction
    (-0.5, 0.1, 400.0),    # PMOS as drawn
    (0.5, -0.1, 400.0),    # PMOS swapped, V_DSAT reported negative
    (0.05, 0.09, -40.0),   # in triode
])
def test_margin_reads_magnitudes_for_either_polarity(vds, vdsat, expected):
    assert headroom.margin({"vds": vds, "vdsat": vdsat}) == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [(26.3, 54.2), (54.2, 26.3)])
def test_worst_picks_the_least_margin_in_either_order(first, second):
    rows = [{"device": "a", "margin_mv": first}, {"device": "b", "margin_mv": second}]
    assert headroom.worst(rows)["margin_mv"] == 26.3
    assert headroom.worst(rows)["device"] == ("a" if first < second else "b")


def test_worst_of_nothing_fails():
    with pytest.raises(headroom.HeadroomError):
        headroom.worst([])


# the operating point dump

def test_dump_sample_parses():
    cases = headroom.read_dump(os.path.join(CASES, "headroom_op_sample.txt"))
    assert list(cases) == [("0.05n", 0.65), ("0.05n", 0.63)]
    load = cases[("0.05n", 0.65)]["devices"]["m.xch.xota.x5.msky130_fd_pr__pfet_01v8_lvt"]
    assert load == {"vds": 0.515, "vdsat": 0.2, "vgs": 0.75, "vth": 0.47, "id": 4.28e-06}
    assert cases[("0.05n", 0.63)]["levels"]["v(vref)"] == pytest.approx(0.63)


@pytest.mark.parametrize("name, message", [
    ("headroom_op_garbled.txt", "not a number"),
    ("headroom_op_truncated.txt", "cut off"),
    ("headroom_op_no_vdsat.txt", "lacks vdsat"),
    ("headroom_op_missing.txt", "no such file"),
    ("headroom_cells.spice", "not a headroom dump"),
])
def test_a_missing_or_garbled_dump_fails(name, message):
    with pytest.raises(headroom.HeadroomError, match=message):
        headroom.read_dump(os.path.join(CASES, name))


def test_a_dump_with_a_case_short_fails():
    cases = headroom.read_dump(os.path.join(CASES, "headroom_op_sample.txt"))
    with pytest.raises(headroom.HeadroomError, match="where the bench runs 6"):
        headroom.check_cases(cases, VDD)


def test_a_transient_operating_point_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("headroom case 0.05n 0.65\nNo. of Data Rows : 1\n"
                   "headroom case 0.05n 0.63\nNote: Transient op started\n")
    with pytest.raises(headroom.HeadroomError, match="case 0.05n 0.63"):
        headroom.check_log(str(log))


# a whole run

def dump_text(devices, vdd, values, skip=(), extra=()):
    """A dump in the deck's form, each device of each case with the values that values(name, case) gives."""
    lines = ["mastrel headroom operating points"]
    for leakage, reference in headroom.CASES:
        lines.append(f"case {leakage} {reference}")
        lines.append(f"v(vref) = {reference:.10e}")
        lines.append(f"@gleak[gain] = {float(leakage[:-1]) * 1e-9 / vdd:.10e}")
        names = [f"m.xch.{device.name}.m{device.model}" for device in devices if device.name not in skip]
        names += [f"m.xch.{path}.msky130_fd_pr__nfet_01v8" for path in ("xbpor.x0", "xipor.x1")] + list(extra)
        for name in names:
            lines.append(f"{name}:")
            lines.append(f"    model              = {name[2:]}:nshort_model.48")
            for key, value in zip(headroom.PARAMETERS, values(name, (leakage, reference))):
                lines.append(f"{key:>11s} {value:17.6g}")
    lines.append("end")
    return "\n".join(lines) + "\n"


def run_folder(tmp_path, **dump):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CELLS, folder / "cells.spice")
    shutil.copy(DECK, folder / "run.sp")
    (folder / "run.log").write_text("".join(f"headroom case {leakage} {reference}\nNo. of Data Rows : 1\n"
                                            for leakage, reference in headroom.CASES))
    devices, _, _ = headroom.load_design([CELLS, DECK], blocks=BLOCKS)

    def values(name, case):
        # the OTA's PMOS load thinnest at vref 0.63, everything else 0.3 V clear
        if ".xota.x5." in name:
            vds = 0.15 if case[1] == 0.63 else 0.25
            return (vds, -0.1, 0.8, -0.45, -2e-6)
        return (-0.4 if ".xota.x3." in name else 0.4, 0.1, 0.6, 0.5, 1e-6)

    (folder / headroom.DUMP).write_text(dump_text(devices, VDD, values, **dump))
    return str(folder)


def test_a_run_gives_the_worst_device_and_block_figures(tmp_path):
    folder = run_folder(tmp_path)
    figures, notes = headroom.analyse(folder, VDD, blocks=BLOCKS)
    assert figures == pytest.approx({"saturation_margin_mv": 50.0, "margin_front_mv": 300.0,
                                     "margin_ota_mv": 50.0, "margin_comp_mv": 300.0})
    assert notes[0].startswith("worst device: xch.xota.x5 ")
    assert "at ileak 0.05n, vref 0.63 V" in notes[0]
    assert all(" = " not in note for note in notes)
    assert "ota: 4 devices judged, 4 left out (MOS capacitor 1, diode-connected 2, dummy 1)" in notes

    with open(os.path.join(folder, headroom.TABLE)) as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 6 * (len(ROLES) + 2)
    load = [row for row in rows if row["device"] == "xch.xota.x5"]
    assert [float(row["margin_mv"]) for row in load] == pytest.approx([150, 50, 150, 150, 50, 150])
    assert {row["reason"] for row in rows if row["block"] == "standard cell"} == {"standard cell"}


def test_a_device_missing_from_the_dump_fails(tmp_path):
    folder = run_folder(tmp_path, skip=("xota.x0",))
    with pytest.raises(headroom.HeadroomError, match="not dumped"):
        headroom.analyse(folder, VDD, blocks=BLOCKS)


def test_a_dumped_device_missing_from_the_netlist_fails(tmp_path):
    folder = run_folder(tmp_path, extra=("m.xch.xota.x99.msky130_fd_pr__nfet_01v8",))
    with pytest.raises(headroom.HeadroomError, match="x99.*no such device"):
        headroom.analyse(folder, VDD, blocks=BLOCKS)


def test_the_wrong_reference_fails(tmp_path):
    folder = run_folder(tmp_path)
    path = os.path.join(folder, headroom.DUMP)
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("v(vref) = 6.3000000000e-01", "v(vref) = 6.5000000000e-01", 1))
    with pytest.raises(headroom.HeadroomError, match="vref is 0.6500 V"):
        headroom.analyse(folder, VDD, blocks=BLOCKS)
