"""Noise model of the mastrel channel: ENC from block spectra, weighting function and Fano spread."""

import math

import numpy as np

ELECTRON_C = 1.602176634e-19
FANO = 0.115
PAIR_ENERGY_EV = 3.62
SIGMA_TO_FWHM = 2 * math.sqrt(2 * math.log(2))
AM241_EV = 59.54e3
CO57_EV = 122.06e3
LINES_EV = {"am241": AM241_EV, "co57": CO57_EV}


class ModelError(Exception):
    pass


def integral(values, frequency_hz):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if len(frequency_hz) < 2 or np.any(np.diff(frequency_hz) <= 0):
        raise ModelError("the frequencies must rise")
    values = np.asarray(values, dtype=float)
    if values.shape != frequency_hz.shape or not np.all(np.isfinite(values)):
        raise ModelError("the integrand does not match the frequencies or is not finite")
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(frequency_hz)))


# ENC terms

def enc_series_white_e(density_v2_per_hz, capacitance_f, frequency_hz, weighting_s):
    """ENC^2 = (C_total / q)^2 * integral of e_w^2(f) (2 pi f)^2 |W(f)|^2 df"""
    omega = 2 * math.pi * np.asarray(frequency_hz)
    power = capacitance_f ** 2 * integral(density_v2_per_hz * omega ** 2 * np.abs(weighting_s) ** 2, frequency_hz)
    return signed_root(power) / ELECTRON_C


def enc_series_flicker_e(density_v2_per_hz, capacitance_f, frequency_hz, weighting_s):
    """ENC^2 = (C_total / q)^2 * integral of e_f^2(f) (2 pi f)^2 |W(f)|^2 df, with e_f^2 falling as 1/f"""
    return enc_series_white_e(density_v2_per_hz, capacitance_f, frequency_hz, weighting_s)


def enc_parallel_e(density_a2_per_hz, frequency_hz, weighting_s):
    """ENC^2 = (1 / q^2) * integral of i_n^2(f) |W(f)|^2 df"""
    return signed_root(integral(density_a2_per_hz * np.abs(weighting_s) ** 2, frequency_hz)) / ELECTRON_C


def enc_output_e(density_v2_per_hz, frequency_hz, volts_per_coulomb):
    """ENC^2 = integral of v_o^2(f) df / (q h_max)^2, for noise that enters after the preamplifier"""
    if volts_per_coulomb <= 0:
        raise ModelError("the gain per coulomb must be positive")
    return signed_root(integral(density_v2_per_hz, frequency_hz)) / (volts_per_coulomb * ELECTRON_C)


def enc_error_pct(model_e, transistor_e):
    """error = 100 |ENC_model - ENC_transistor| / ENC_transistor, so that a low model fails as a high one does"""
    if transistor_e <= 0:
        raise ModelError("the transistors' ENC must be positive")
    return 100 * abs(model_e - transistor_e) / transistor_e


def fano_e(energy_ev):
    """sigma_Fano = sqrt(F E / w) electrons"""
    return math.sqrt(FANO * energy_ev / PAIR_ENERGY_EV)


def quadrature(*terms_e):
    """ENC = sqrt(sum of ENC_i^2), each term keeping its sign squared"""
    power = sum(math.copysign(term * term, term) for term in terms_e)
    if power < 0:
        raise ModelError("the terms add to a negative noise power")
    return math.sqrt(power)


def fwhm_kev(enc_e, energy_ev):
    """FWHM = 2.355 w sqrt(ENC^2 + F E / w)"""
    return SIGMA_TO_FWHM * PAIR_ENERGY_EV * 1e-3 * quadrature(enc_e, fano_e(energy_ev))


def signed_root(power):
    # The series and parallel parts come from a fit and can each be slightly negative where
    # the other dominates, so their sign is kept through the root and added back in quadrature.
    return math.copysign(math.sqrt(abs(power)), power)


# preamplifier and weighting

def feedback(frequency_hz, admittance_s, resistance_band_hz, capacitance_band_hz):
    """Rf = 1 / Re(Y) at low frequency and Cf = Im(Y) / (2 pi f) above the Rf Cf corner, Y = -I_in / V_amp"""
    frequency_hz = np.asarray(frequency_hz)
    low = (frequency_hz >= resistance_band_hz[0]) & (frequency_hz <= resistance_band_hz[1])
    high = (frequency_hz >= capacitance_band_hz[0]) & (frequency_hz <= capacitance_band_hz[1])
    if not low.any() or not high.any():
        raise ModelError("no points in the feedback bands")
    conductance = float(np.median(admittance_s.real[low]))
    capacitance = float(np.median(admittance_s.imag[high] / (2 * math.pi * frequency_hz[high])))
    if conductance <= 0 or capacitance <= 0:
        raise ModelError(f"feedback network out of range: G = {conductance:g} S, C = {capacitance:g} F")
    return 1 / conductance, capacitance


def preamp_transimpedance_ohm(frequency_hz, resistance_ohm, capacitance_f):
    """Z(f) = Rf / (1 + j 2 pi f Rf Cf)"""
    return resistance_ohm / (1 + 2j * math.pi * np.asarray(frequency_hz) * resistance_ohm * capacitance_f)


def weighting_s(preamp_ohm, shaper_gain, volts_per_coulomb):
    """W(f) = Z_pre(f) H_shaper(f) / h_max, the output per unit input current over the peak per unit charge"""
    if volts_per_coulomb <= 0:
        raise ModelError("the gain per coulomb must be positive")
    return np.abs(preamp_ohm * shaper_gain) / volts_per_coulomb


def input_capacitance_f(detector_f, densities_a2_per_hz, frequency_hz, band_hz):
    """C_in from i^2 = P + S (C_d + C_in)^2 at three detector capacitances: C_in = b / 2c of the quadratic in C_d"""
    if len(detector_f) != 3:
        raise ModelError("the input capacitance needs exactly three detector capacitances")
    frequency_hz = np.asarray(frequency_hz)
    inside = (frequency_hz >= band_hz[0]) & (frequency_hz <= band_hz[1])
    matrix = np.vander(np.asarray(detector_f) * 1e12, 3, increasing=True)
    coefficients = np.linalg.solve(matrix, np.asarray(densities_a2_per_hz)[:, inside])
    if np.any(coefficients[2] <= 0):
        raise ModelError("the input noise does not rise with the detector capacitance")
    capacitance = float(np.median(coefficients[1] / (2 * coefficients[2]))) * 1e-12
    if not 0 < capacitance < 100e-12:
        raise ModelError(f"input capacitance out of range: {capacitance:g} F")
    return capacitance


def split_series_parallel(detector_f, densities_a2_per_hz, frequency_hz, input_f):
    """Least squares of i^2(C_d) = i_n^2 + e_n^2 (2 pi f)^2 (C_d + C_in)^2; returns i_n^2 in A^2/Hz and e_n^2 in V^2/Hz"""
    # in picofarads, so that both columns are of order one for the solver
    total_pf = (np.asarray(detector_f) + input_f) * 1e12
    matrix = np.column_stack((np.ones_like(total_pf), total_pf ** 2))
    (parallel, slope), *_ = np.linalg.lstsq(matrix, np.asarray(densities_a2_per_hz), rcond=None)
    return parallel, slope * 1e24 / (2 * math.pi * np.asarray(frequency_hz)) ** 2


# pulses and lines

def pulse_peak(time_s, values, start_s):
    """Amplitude over the level at start and time from start to the highest point, refined by a parabola"""
    time_s, values = np.asarray(time_s), np.asarray(values)
    if len(time_s) < 3 or not time_s[0] <= start_s < time_s[-1]:
        raise ModelError("the pulse start lies outside the run")
    baseline = float(np.interp(start_s, time_s, values))
    after = np.flatnonzero(time_s >= start_s)
    top = after[np.argmax(values[after])]
    if not after[0] < top < len(time_s) - 1:
        raise ModelError("the pulse peaks at the edge of the run")
    offsets = time_s[top - 1:top + 2] - time_s[top]
    a, b, c = np.polyfit(offsets, values[top - 1:top + 2], 2)
    peak_time, peak_value = time_s[top], values[top]
    if a < 0 and offsets[0] <= -b / (2 * a) <= offsets[2]:
        peak_time, peak_value = time_s[top] - b / (2 * a), c - b * b / (4 * a)
    if peak_value <= baseline:
        raise ModelError("no pulse above the baseline")
    return float(peak_value - baseline), float(peak_time - start_s)


def line_fwhm(energy, counts):
    """Full width at half maximum of one peak in a spectrum, from the half-height crossings"""
    energy, counts = np.asarray(energy, dtype=float), np.asarray(counts, dtype=float)
    top = int(np.argmax(counts))
    half = counts[top] / 2
    if counts[top] <= 0 or counts[0] >= half or counts[-1] >= half:
        raise ModelError("the line is not inside the spectrum")
    below = np.flatnonzero(counts[:top] < half)[-1]
    above = top + np.flatnonzero(counts[top:] < half)[0]
    left = np.interp(half, counts[below:below + 2], energy[below:below + 2])
    right = np.interp(half, counts[above - 1:above + 1][::-1], energy[above - 1:above + 1][::-1])
    return float(right - left)


def line_spectrum(energy_ev, enc_e, energies_kev):
    """Gaussian line of unit area at E with sigma = w sqrt(ENC^2 + F E / w)"""
    sigma_kev = PAIR_ENERGY_EV * 1e-3 * quadrature(enc_e, fano_e(energy_ev))
    offset = (np.asarray(energies_kev) - energy_ev * 1e-3) / sigma_kev
    return np.exp(-0.5 * offset ** 2) / (sigma_kev * math.sqrt(2 * math.pi))
