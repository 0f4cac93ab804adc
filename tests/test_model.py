import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import bench  # noqa: E402
from model import noise_model as nm  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
EULER = math.e
FREQUENCY = np.logspace(0, 10, 6000)


def cr_rc_weighting(tau):
    """|W| = e tau / (1 + (2 pi f tau)^2), CR-RC with equal time constants after an ideal integrator."""
    return EULER * tau / (1 + (2 * math.pi * FREQUENCY * tau) ** 2)


# ENC against the CR-RC closed form, ENC^2 q^2 = (e^2 / 8) (i_n^2 tau + e_n^2 C^2 / tau)

@pytest.mark.parametrize("tau", [0.5e-6, 2e-6])
def test_series_white_cr_rc(tau):
    density, capacitance = (3e-9) ** 2, 10e-12
    expected = math.sqrt(EULER ** 2 / 8 * density * capacitance ** 2 / tau) / nm.ELECTRON_C
    found = nm.enc_series_white_e(np.full_like(FREQUENCY, density), capacitance, FREQUENCY, cr_rc_weighting(tau))
    assert found == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("tau", [0.5e-6, 2e-6])
def test_parallel_cr_rc(tau):
    density = (20e-15) ** 2
    expected = math.sqrt(EULER ** 2 / 8 * density * tau) / nm.ELECTRON_C
    found = nm.enc_parallel_e(np.full_like(FREQUENCY, density), FREQUENCY, cr_rc_weighting(tau))
    assert found == pytest.approx(expected, rel=0.01)


def test_weighting_from_blocks():
    tau, feedback_f = 2e-6, 0.1e-12
    omega = 2 * math.pi * FREQUENCY
    shaper = 1j * omega * tau / (1 + 1j * omega * tau) ** 2
    preamp = nm.preamp_transimpedance_ohm(FREQUENCY, 1e18, feedback_f)
    weighting = nm.weighting_s(preamp, shaper, math.exp(-1) / feedback_f)
    assert weighting == pytest.approx(cr_rc_weighting(tau), rel=1e-3)


def test_output_term():
    # a flat 1 uV/sqrt(Hz) over 1 MHz is 1 mV rms, at 1 mV per 1000 electrons
    frequency = np.linspace(1, 1e6 + 1, 1001)
    found = nm.enc_output_e(np.full_like(frequency, 1e-12), frequency, 1e-3 / (1000 * nm.ELECTRON_C))
    assert found == pytest.approx(1000, rel=1e-6)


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


def test_negative_power_fails():
    with pytest.raises(nm.ModelError):
        nm.quadrature(10, -20)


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


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(nm.ModelError):
        bench.simulate(str(tmp_path), "broken", "broken deck\nv1 a 0 dc 1\nr1 a 0 nomodel\n.control\nop\nquit\n.endc\n.end\n")


def test_error_is_a_magnitude():
    assert nm.enc_error_pct(120.0, 150.0) == pytest.approx(20.0)
    assert nm.enc_error_pct(180.0, 150.0) == pytest.approx(20.0)
    with pytest.raises(nm.ModelError):
        nm.enc_error_pct(100.0, 0.0)
