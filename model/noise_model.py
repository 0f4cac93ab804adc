"""Noise model of the mastrel channel: ENC from scalars read from block runs, the weighting function and Fano spread."""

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

def positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be positive, found {value:g}")
    return value


def weighted_integral(frequency_hz, weighting_s, exponent):
    """integral of (2 pi f)^exponent |W(f)|^2 df over the run's grid"""
    omega = 2 * math.pi * np.asarray(frequency_hz, dtype=float)
    return integral(omega ** exponent * np.abs(weighting_s) ** 2, frequency_hz)


def enc_series_white_e(density_v, capacitance_f, frequency_hz, weighting_s):
    """ENC^2 q^2 = e_n^2 C_total^2 * integral of (2 pi f)^2 |W(f)|^2 df

    For an ideal CR-RC of time constant tau this is e^2 e_n^2 C_total^2 / (8 tau).
    """
    positive("e_n", density_v)
    power = density_v ** 2 * capacitance_f ** 2 * weighted_integral(frequency_hz, weighting_s, 2)
    return math.sqrt(power) / ELECTRON_C


def enc_series_flicker_e(coefficient_v2, capacitance_f, frequency_hz, weighting_s):
    """ENC^2 q^2 = K_f C_total^2 * integral of (2 pi f)^2 / f |W(f)|^2 df, with e_f^2 = K_f / f

    For an ideal CR-RC this is e^2 K_f C_total^2 / 2, whatever the time constant.
    """
    positive("K_f", coefficient_v2)
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    power = coefficient_v2 * capacitance_f ** 2 * integral(
        (2 * math.pi) ** 2 * frequency_hz * np.abs(weighting_s) ** 2, frequency_hz)
    return math.sqrt(power) / ELECTRON_C


def enc_parallel_e(density_a, frequency_hz, weighting_s):
    """ENC^2 q^2 = i_n^2 * integral of |W(f)|^2 df

    For an ideal CR-RC this is e^2 i_n^2 tau / 8.
    """
    positive("i_n", density_a)
    return math.sqrt(density_a ** 2 * weighted_integral(frequency_hz, weighting_s, 0)) / ELECTRON_C


def enc_shaper_e(density_v, frequency_hz, shaper_gain, volts_per_coulomb):
    """ENC^2 q^2 = e_s^2 * integral of |H(f)|^2 df / h_max^2, e_s white at amp and H the gain from amp to slow

    For an ideal CR-RC after an ideal integrator (h_max = 1 / (e Cf)) this is e^2 e_s^2 Cf^2 / (8 tau).
    """
    positive("e_s", density_v)
    positive("the gain per coulomb", volts_per_coulomb)
    power = density_v ** 2 * integral(np.abs(shaper_gain) ** 2, frequency_hz)
    return math.sqrt(power) / (volts_per_coulomb * ELECTRON_C)


def enc_error_pct(model_e, transistor_e):
    """error = 100 |ENC_model - ENC_transistor| / ENC_transistor, so that a low model fails as a high one does"""
    if transistor_e <= 0:
        raise ModelError("the transistors' ENC must be positive")
    return 100 * abs(model_e - transistor_e) / transistor_e


def fano_e(energy_ev):
    """sigma_Fano = sqrt(F E / w) electrons"""
    return math.sqrt(FANO * energy_ev / PAIR_ENERGY_EV)


def quadrature(*terms_e):
    """ENC = sqrt(sum of ENC_i^2)"""
    if any(not math.isfinite(term) or term < 0 for term in terms_e):
        raise ModelError("a term is negative or not finite")
    return math.sqrt(sum(term * term for term in terms_e))


def fwhm_kev(enc_e, energy_ev):
    """FWHM = 2.355 w sqrt(ENC^2 + F E / w)"""
    return SIGMA_TO_FWHM * PAIR_ENERGY_EV * 1e-3 * quadrature(enc_e, fano_e(energy_ev))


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


# scalar parameters from the block runs

def band_median(values, frequency_hz, band_hz):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    inside = (frequency_hz >= band_hz[0]) & (frequency_hz <= band_hz[1])
    if not inside.any():
        raise ModelError(f"no points between {band_hz[0]:g} and {band_hz[1]:g} Hz")
    values = np.asarray(values, dtype=float)[inside]
    if not np.all(np.isfinite(values)):
        raise ModelError("a density in the band is not finite")
    return float(np.median(values))


def white_density(power_per_hz, frequency_hz, band_hz):
    """sqrt of the median power density over the band, for e_n in V/sqrt(Hz) or i_n in A/sqrt(Hz)"""
    return math.sqrt(positive("the median power density", band_median(power_per_hz, frequency_hz, band_hz)))


def flicker_coefficient(power_per_hz, frequency_hz, band_hz):
    """K_f = median of f e_f^2(f) over the band, so that e_f^2 = K_f / f"""
    return positive("K_f", band_median(np.asarray(power_per_hz) * np.asarray(frequency_hz), frequency_hz, band_hz))


def referred_density(output_v, gain, frequency_hz, band_hz):
    """median of v_o(f) / |H(f)| over the band: the output noise referred back through the gain"""
    return positive("e_s", band_median(np.asarray(output_v) / np.abs(gain), frequency_hz, band_hz))


# operating-point estimates printed beside the parameters

BOLTZMANN = 1.380649e-23
# near weak inversion gamma is n / 2 with n about 1.3, and 2/3 in strong inversion
CHANNEL_GAMMA = 2 / 3


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / ELECTRON_C


def series_estimate(gm_s, temp_c):
    """e_n = sqrt(4 k T gamma / gm) of the input device"""
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * CHANNEL_GAMMA / positive("gm", gm_s))


def rf_currents(leakage_a, vds_v, temp_c):
    """I_F and I_R of Rf from I_F - I_R = I_leak and I_F / I_R = exp(V_DS / U_T)"""
    positive("the leakage", leakage_a)
    ratio = abs(vds_v) / thermal_voltage(temp_c)
    if ratio == 0:
        raise ModelError("Rf has no voltage across it")
    reverse = leakage_a / math.expm1(ratio)
    return leakage_a + reverse, reverse


def parallel_estimate(leakage_a, vds_v, temp_c):
    """i_n^2 = 2 q (I_F + I_R) + 2 q I_leak"""
    forward, reverse = rf_currents(leakage_a, vds_v, temp_c)
    return math.sqrt(2 * ELECTRON_C * (forward + reverse + leakage_a))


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
