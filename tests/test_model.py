import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import bench  # noqa: E402
from model import records  # noqa: E402
from model import noise_model as nm  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
EULER = math.e
FREQUENCY = np.logspace(0, 10, 6000)


def cr_rc_weighting(tau):
    """|W| = e tau / (1 + (2 pi f tau)^2), CR-RC with equal time constants after an ideal integrator."""
    return EULER * tau / (1 + (2 * math.pi * FREQUENCY * tau) ** 2)


# ENC against the CR-RC closed forms:
# ENC^2 q^2 = (e^2 / 8) (i_n^2 tau + e_n^2 C^2 / tau) + (e^2 / 2) K_f C^2

@pytest.mark.parametrize("tau", [0.5e-6, 2e-6])
@pytest.mark.parametrize("capacitance", [3e-12, 12e-12])
def test_series_white_cr_rc(tau, capacitance):
    density = 3e-9
    expected = math.sqrt(EULER ** 2 / 8 * density ** 2 * capacitance ** 2 / tau) / nm.ELECTRON_C
    found = nm.enc_series_white_e(density, capacitance, FREQUENCY, cr_rc_weighting(tau))
    assert found == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("tau", [0.5e-6, 2e-6])
def test_series_flicker_cr_rc(tau):
    coefficient, capacitance = 3e-13, 10e-12
    expected = math.sqrt(EULER ** 2 / 2 * coefficient * capacitance ** 2) / nm.ELECTRON_C
    found = nm.enc_series_flicker_e(coefficient, capacitance, FREQUENCY, cr_rc_weighting(tau))
    assert found == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("tau", [0.5e-6, 2e-6])
def test_parallel_cr_rc(tau):
    density = 20e-15
    expected = math.sqrt(EULER ** 2 / 8 * density ** 2 * tau) / nm.ELECTRON_C
    found = nm.enc_parallel_e(density, FREQUENCY, cr_rc_weighting(tau))
    assert found == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("tau", [0.5e-6, 2e-6])
def test_shaper_cr_rc(tau):
    # white noise at amp through an ideal CR-RC after an ideal integrator on Cf
    density, feedback_f = 80e-9, 0.15e-12
    omega = 2 * math.pi * FREQUENCY
    gain = 1j * omega * tau / (1 + 1j * omega * tau) ** 2
    expected = math.sqrt(EULER ** 2 / 8 * density ** 2 * feedback_f ** 2 / tau) / nm.ELECTRON_C
    found = nm.enc_shaper_e(density, FREQUENCY, gain, 1 / (EULER * feedback_f))
    assert found == pytest.approx(expected, rel=0.01)


def test_terms_scale_with_their_parameters():
    weighting = cr_rc_weighting(2e-6)
    white = nm.enc_series_white_e(3e-9, 10e-12, FREQUENCY, weighting)
    assert nm.enc_series_white_e(6e-9, 10e-12, FREQUENCY, weighting) == pytest.approx(2 * white, rel=1e-9)
    assert nm.enc_series_white_e(3e-9, 20e-12, FREQUENCY, weighting) == pytest.approx(2 * white, rel=1e-9)
    flicker = nm.enc_series_flicker_e(1e-13, 10e-12, FREQUENCY, weighting)
    assert nm.enc_series_flicker_e(4e-13, 10e-12, FREQUENCY, weighting) == pytest.approx(2 * flicker, rel=1e-9)
    parallel = nm.enc_parallel_e(5e-15, FREQUENCY, weighting)
    assert nm.enc_parallel_e(10e-15, FREQUENCY, weighting) == pytest.approx(2 * parallel, rel=1e-9)


@pytest.mark.parametrize("value", [0.0, -1e-9, float("nan")])
def test_parameter_not_positive_fails(value):
    with pytest.raises(nm.ModelError):
        nm.enc_series_white_e(value, 10e-12, FREQUENCY, cr_rc_weighting(2e-6))
    with pytest.raises(nm.ModelError):
        nm.enc_parallel_e(value, FREQUENCY, cr_rc_weighting(2e-6))


def test_weighting_from_blocks():
    tau, feedback_f = 2e-6, 0.1e-12
    omega = 2 * math.pi * FREQUENCY
    shaper = 1j * omega * tau / (1 + 1j * omega * tau) ** 2
    preamp = nm.preamp_transimpedance_ohm(FREQUENCY, 1e18, feedback_f)
    weighting = nm.weighting_s(preamp, shaper, math.exp(-1) / feedback_f)
    assert weighting == pytest.approx(cr_rc_weighting(tau), rel=1e-3)


def test_shaper_term_with_a_flat_gain():
    # 1 uV/sqrt(Hz) through a gain of 1 over 1 MHz is 1 mV rms, at 1 mV per 1000 electrons
    frequency = np.linspace(1, 1e6 + 1, 1001)
    found = nm.enc_shaper_e(1e-6, frequency, np.ones_like(frequency), 1e-3 / (1000 * nm.ELECTRON_C))
    assert found == pytest.approx(1000, rel=1e-6)


# scalar parameters and their estimates

def test_parameters_from_spectra():
    frequency = np.logspace(2, 8, 241)
    white = np.where(frequency < 1e4, 1e-16, (2.7e-9) ** 2)
    assert nm.white_density(white, frequency, (1e5, 1e6)) == pytest.approx(2.7e-9, rel=1e-9)
    assert nm.flicker_coefficient(3e-13 / frequency, frequency, (2e4, 3e5)) == pytest.approx(3e-13, rel=1e-9)
    gain = 5 / (1 + (frequency / 1e5) ** 2)
    assert nm.referred_density(75e-9 * gain, gain, frequency, (3e4, 3e5)) == pytest.approx(75e-9, rel=1e-9)


def test_parameter_outside_its_band_fails():
    frequency = np.logspace(2, 4, 21)
    with pytest.raises(nm.ModelError):
        nm.white_density(np.ones_like(frequency), frequency, (1e5, 1e6))
    with pytest.raises(nm.ModelError):
        nm.white_density(-np.ones_like(frequency), frequency, (1e2, 1e4))


def test_series_estimate():
    # 4 k T (2/3) / 1 mS at 300 K is (3.325 nV)^2 per Hz
    assert nm.series_estimate(1e-3, 26.85) == pytest.approx(3.325e-9, rel=1e-3)
    assert nm.series_estimate(4e-3, 26.85) == pytest.approx(3.325e-9 / 2, rel=1e-3)


@pytest.mark.parametrize("vds", [0.03, -0.03])
def test_parallel_estimate(vds):
    # 30 mV at 27 C: I_F + I_R = I_leak coth(0.5802) = 1.9142 I_leak
    leakage = 0.05e-9
    expected = math.sqrt(2 * nm.ELECTRON_C * leakage * (1.9142 + 1))
    assert nm.parallel_estimate(leakage, vds, 27) == pytest.approx(expected, rel=1e-3)
    # far into weak-inversion saturation Rf adds only its own 2 q I_leak
    assert nm.parallel_estimate(leakage, 0.5, 27) == pytest.approx(math.sqrt(4 * nm.ELECTRON_C * leakage), rel=1e-6)


def test_rf_currents():
    # 30 mV at 27 C is 1.1605 U_T: I_R = I_leak / (e^1.1605 - 1) = 0.4571 I_leak
    forward, reverse = nm.rf_currents(0.05e-9, 0.03, 27)
    assert reverse == pytest.approx(0.4571 * 0.05e-9, rel=1e-3)
    assert forward - reverse == pytest.approx(0.05e-9, rel=1e-9)
    assert forward / reverse == pytest.approx(math.exp(0.03 / nm.thermal_voltage(27)), rel=1e-9)


def test_parallel_estimate_without_voltage_fails():
    with pytest.raises(nm.ModelError):
        nm.parallel_estimate(0.05e-9, 0.0, 27)


def test_feedback_network():
    admittance = 1 / 300e6 + 2j * math.pi * FREQUENCY * 0.12e-12
    resistance, capacitance = nm.feedback(FREQUENCY, admittance, (100, 300), (30e3, 300e3))
    assert resistance == pytest.approx(300e6, rel=1e-9)
    assert capacitance == pytest.approx(0.12e-12, rel=1e-9)


def test_series_parallel_split():
    frequency = np.logspace(2, 8, 121)
    omega = 2 * math.pi * frequency
    series, parallel, input_f = 1e-17 * (1 + 1e3 / frequency), 4e-30 * (1 + 1e4 / frequency), 2.5e-12
    detectors = [1e-12, 4e-12, 7e-12]
    densities = [parallel + series * omega ** 2 * (detector + input_f) ** 2 for detector in detectors]
    found_input = nm.input_capacitance_f(detectors, densities, frequency, (100e3, 1e6))
    assert found_input == pytest.approx(input_f, rel=1e-6)
    found_parallel, found_series = nm.split_series_parallel(detectors, densities, frequency, found_input)
    assert found_series == pytest.approx(series, rel=1e-4)
    low = frequency < 1e6
    assert found_parallel[low] == pytest.approx(parallel[low], rel=1e-3)


# peaking time and lines

@pytest.mark.parametrize("tau", [0.3e-6, 2e-6])
def test_peaking_time_cr_rc(tau):
    start = 1e-6
    time = np.arange(0, start + 12 * tau, 5e-9)
    elapsed = np.clip(time - start, 0, None)
    values = 0.65 + 0.1 * elapsed / tau * np.exp(-elapsed / tau)
    amplitude, peaking = nm.pulse_peak(time, values, start)
    assert peaking == pytest.approx(tau, rel=2e-3)
    assert amplitude == pytest.approx(0.1 / EULER, rel=1e-4)


def test_pulse_cut_off_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(nm.ModelError):
        nm.pulse_peak(time, time, 0.1e-6)


def test_fwhm_fano_part():
    # 2.355 sqrt(F E w) = 0.3707 keV at 59.54 keV, and 1.3313 keV with 150 e- beside it
    assert nm.fwhm_kev(0, nm.AM241_EV) == pytest.approx(0.3707, rel=1e-3)
    assert nm.fwhm_kev(150, nm.AM241_EV) == pytest.approx(1.3313, rel=1e-3)
    assert nm.fwhm_kev(150, nm.CO57_EV) > nm.fwhm_kev(150, nm.AM241_EV)


def test_synthetic_gaussian_line():
    energies = np.linspace(55, 64, 9001)
    line = nm.line_spectrum(nm.AM241_EV, 150, energies)
    assert nm.line_fwhm(energies, line) == pytest.approx(nm.fwhm_kev(150, nm.AM241_EV), rel=1e-3)

    generator = np.random.default_rng(1)
    sigma = nm.fwhm_kev(150, nm.AM241_EV) / nm.SIGMA_TO_FWHM
    counts, edges = np.histogram(generator.normal(59.54, sigma, 400_000), bins=np.linspace(55, 64, 181))
    centres = 0.5 * (edges[1:] + edges[:-1])
    assert nm.line_fwhm(centres, counts) == pytest.approx(nm.fwhm_kev(150, nm.AM241_EV), rel=0.03)


def test_line_outside_spectrum_fails():
    energies = np.linspace(59, 60, 11)
    with pytest.raises(nm.ModelError):
        nm.line_fwhm(energies, nm.line_spectrum(nm.AM241_EV, 150, energies))


def test_quadrature():
    assert nm.quadrature(30, 40) == pytest.approx(50)
    with pytest.raises(nm.ModelError):
        nm.quadrature(10, -20)
    with pytest.raises(nm.ModelError):
        nm.quadrature(10, float("nan"))


# ngspice output

def test_input_noise_case():
    # |Z| = 1e6 ohm; white 8e-12 + 16e-12 V^2/Hz and 1/f 1e-12 V^2/Hz at the output
    frequency, white, flicker = bench.input_noise(os.path.join(CASES, "model_noise_good.raw"))
    assert list(frequency) == [1e3, 1e4, 1e5]
    assert white == pytest.approx(np.full(3, 24e-24), rel=1e-9)
    assert flicker == pytest.approx(np.full(3, 1e-24), rel=1e-9)


@pytest.mark.parametrize("name", ["model_noise_truncated.raw", "model_noise_garbled.raw", "model_noise_nan.raw",
                                  "model_noise_missing_device.raw", "model_noise_absent.raw"])
def test_bad_noise_output_fails(name):
    with pytest.raises((MeasureError, nm.ModelError)):
        bench.input_noise(os.path.join(CASES, name))


@pytest.mark.parametrize("name", ["model_transfer_garbled.dat", "model_transfer_header_only.dat", "model_transfer_absent.dat"])
def test_bad_transfer_fails(name):
    with pytest.raises(MeasureError):
        bench.complex_transfer(os.path.join(CASES, name), "h_real", "h_imag")


def test_input_device_and_wiring_from_the_netlist(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    cell = bench.preamp_cell(os.path.join(CASES, "model_cells.spice"))
    assert bench.input_devices(cell) == ["x2", "x3", "x5"]
    assert bench.wiring_capacitance(cell) == pytest.approx(47e-15 + 62e-15 + 12e-15, rel=1e-9)
    deck = bench.preamp_deck("12p", bench.input_devices(cell))
    assert "let input_gm = input_gm + @m.xpre.x5.msky130_fd_pr__pfet_01v8_lvt[gm]" in deck
    assert "alterparam cd=12p" in deck and "alterparam cd=1p" in deck


def test_netlist_without_the_preamp_or_its_input_fails(tmp_path):
    with pytest.raises(nm.ModelError, match="no subcircuit preamp"):
        bench.preamp_cell(os.path.join(CASES, "headroom_cells.spice"))
    (tmp_path / "cells.spice").write_text(".subckt preamp in amp vdd vss\nX1 amp in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends preamp\n")
    with pytest.raises(nm.ModelError, match="no input device"):
        bench.input_devices(bench.preamp_cell(str(tmp_path / "cells.spice")))
    (tmp_path / "open.spice").write_text(".subckt preamp in amp vdd vss\nX1 amp in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(nm.ModelError, match="no .ends"):
        bench.preamp_cell(str(tmp_path / "open.spice"))
    (tmp_path / "garbled.spice").write_text(".subckt preamp in amp vdd vss\nC1 in vss 3x.f\n.ends preamp\n")
    with pytest.raises(nm.ModelError):
        bench.wiring_capacitance(bench.preamp_cell(str(tmp_path / "garbled.spice")))


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(nm.ModelError):
        bench.simulate(str(tmp_path), "broken", "broken deck\nv1 a 0 dc 1\nr1 a 0 nomodel\n.control\nop\nquit\n.endc\n.end\n")


def test_error_is_a_magnitude():
    assert nm.enc_error_pct(120.0, 150.0) == pytest.approx(20.0)
    assert nm.enc_error_pct(180.0, 150.0) == pytest.approx(20.0)
    with pytest.raises(nm.ModelError):
        nm.enc_error_pct(100.0, 0.0)


# records

CELLS = "* The cells of bench model\n* preamp, extracted by Magic\n.subckt preamp in\n.ends preamp\n* shaper_slow\n"


def model_run(folder, name, corner="tt", temp="27", cd="7p", ileak="0.05n", model=150.0, transistor=156.0):
    run = folder / "spec" / "model" / name
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(CELLS)
    where = {"corner": corner, "vdd": "1.8", "temp": temp, "cd": cd, "ileak": ileak}
    figures = {"enc_model_e": model, "enc_transistor_e": transistor,
               "enc_error_pct": nm.enc_error_pct(model, transistor)}
    (run / "model.json").write_text(json.dumps({"where": where, "figures": figures}))


def test_sweep_record(tmp_path):
    model_run(tmp_path, "b", cd="12p", model=208.9, transistor=214.5)
    model_run(tmp_path, "a", cd="1p", model=100.0, transistor=104.0)
    record = tmp_path / "sweep.csv"
    records.sweep(str(tmp_path), str(record), "make sweep")
    lines = record.read_text().splitlines()
    assert lines[0] == "# generated by make sweep; do not edit"
    assert lines[1].startswith("# tt, 1.8 V, 27 C, 0.05 nA;")
    assert "preamp extracted by Magic and shaper_slow schematic" in lines[1]
    assert lines[2:] == ["cd_pf,enc_transistor_e,enc_model_e,enc_error_pct", "1,104.0,100.0,3.85", "12,214.5,208.9,2.61"]


def test_leakage_record(tmp_path):
    model_run(tmp_path, "high", ileak="0.5n", model=170.0, transistor=160.0)
    model_run(tmp_path, "low", ileak="0.05n")
    record = tmp_path / "leakage.csv"
    records.leakage(str(tmp_path), str(record), "make sweep")
    lines = record.read_text().splitlines()
    assert lines[1].startswith("# tt, 1.8 V, 27 C, 7 pF;")
    assert lines[2:] == ["ileak_na,enc_transistor_e,enc_model_e,enc_error_pct", "0.05,156.0,150.0,3.85", "0.5,160.0,170.0,6.25"]


def test_record_with_a_point_missing_fails(tmp_path):
    model_run(tmp_path, "a", cd="1p")
    model_run(tmp_path, "b", cd="7p")
    records.sweep(str(tmp_path), str(tmp_path / "sweep.csv"), "make sweep", expected=["1p", "7p"])
    with pytest.raises(nm.ModelError, match="12p"):
        records.sweep(str(tmp_path), str(tmp_path / "sweep.csv"), "make sweep", expected=["1p", "7p", "12p"])
    with pytest.raises(nm.ModelError, match="0.5n"):
        records.leakage(str(tmp_path), str(tmp_path / "leakage.csv"), "make sweep", expected=["0.05n", "0.5n"])


def test_record_of_mixed_corners_fails(tmp_path):
    model_run(tmp_path, "a", cd="1p")
    model_run(tmp_path, "b", cd="7p", corner="ff_hot", temp="85")
    with pytest.raises(nm.ModelError, match="differ"):
        records.sweep(str(tmp_path), str(tmp_path / "sweep.csv"), "make sweep")


def test_record_without_runs_fails(tmp_path):
    with pytest.raises(nm.ModelError, match="no model run"):
        records.leakage(str(tmp_path), str(tmp_path / "leakage.csv"), "make sweep")


def test_spectrum_needs_the_run_at_0_c(tmp_path):
    model_run(tmp_path, "a", temp="27")
    with pytest.raises(nm.ModelError, match="0 C"):
        records.spectrum_run(str(tmp_path))
    model_run(tmp_path, "b", temp="0")
    assert records.spectrum_run(str(tmp_path))["where"]["temp"] == "0"
