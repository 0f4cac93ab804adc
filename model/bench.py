"""Model bench: block runs at the corner, the noise model, and the transistors' own ENC beside it."""

import json
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

from measure import MeasureError, column, device_noise, read_raw, read_wrdata  # noqa: E402
from model import noise_model as nm  # noqa: E402

# detector capacitances of the series and parallel split, the ends and middle of the sweep
SPLIT_CAPACITANCES = ("1p", "4p", "7p")
SWEEP = "dec 40 100 100Meg"
FEEDBACK_RESISTANCE_BAND_HZ = (100, 300)
FEEDBACK_CAPACITANCE_BAND_HZ = (30e3, 300e3)
INPUT_CAPACITANCE_BAND_HZ = (100e3, 1e6)
STEP_START_S = 2e-6


def farads(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def deck(title, body, control, header=None, netlist=None):
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    lines = [title, f".include {header}", f".include {netlist}", ".param tdep=5u"]
    lines += [f".include {os.path.join(ROOT, 'benches', name)}" for name in ("bias.inc", "detector.inc", "model_chain.inc")]
    lines += body + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii"]
    return "\n".join(lines + control + ["quit", ".endc", ".end", ""])


def simulate(folder, name, text):
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log")) as log:
        text = log.read()
    # ngspice can exit 0 after a failed analysis, and a failed operating point silently
    # becomes a transient one, so its log is read as well
    for mark in ("simulation(s) aborted", "Error", "doAnalyses:", "Timestep too small", "singular matrix",
                 "Transient op"):
        if mark in text:
            raise nm.ModelError(f"{name}: ngspice reports '{mark}', see {name}.log")
    if done.returncode != 0:
        raise nm.ModelError(f"{name}: ngspice exited with {done.returncode}, see {name}.log")


# preamplifier block: transfer, device spectra at three detector capacitances, transistor ENC

def preamp_deck(detector):
    control = ["op", "wrdata pre_levels.dat v(amp) v(in) v(out)",
               f"ac {SWEEP}", "let z_real = real(v(amp))", "let z_imag = imag(v(amp))",
               "wrdata pre_transfer.dat z_real z_imag"]
    plot = 0
    for capacitance in SPLIT_CAPACITANCES:
        plot += 1
        control += [f"alterparam cd={capacitance}", "reset", f"noise v(amp) inoise {SWEEP} 1",
                    f"setplot noise{2 * plot - 1}", f"write pre_noise_{capacitance}.raw all"]
    plot += 1
    control += [f"alterparam cd={detector}", "reset", "noise v(slow) inoise dec 50 100 100Meg",
                f"setplot noise{2 * plot - 1}", "wrdata transistor_spectrum.dat onoise_spectrum",
                "save v(slow) i(vqsense)", "tran 5n 20u 0 10n", "wrdata transistor_pulse.dat v(slow) i(vqsense)"]
    return deck("mastrel model: preamplifier block", ["inoise 0 det dc 0 ac 1"], control)


def finite(vectors, path):
    for name, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise nm.ModelError(f"{path}: {name} is not finite")
    return vectors


def input_noise(path):
    """White and 1/f input current noise, summed over the devices, from their output noise at amp."""
    vectors = finite(read_raw(path), path)
    frequency = column(vectors, "frequency")
    transimpedance = column(vectors, "onoise_spectrum") / column(vectors, "inoise_spectrum")
    devices = device_noise(vectors, "onoise")
    flicker = [values for name, values in vectors.items() if name.startswith("onoise") and name.endswith("1overf")]
    total_power = sum(values ** 2 for values in devices.values())
    flicker_power = sum(values ** 2 for values in flicker) if flicker else np.zeros_like(frequency)
    # every device must be in the sum, or a term goes missing without notice
    error = np.max(np.abs(total_power / column(vectors, "onoise_spectrum") ** 2 - 1))
    if error > 0.01:
        raise nm.ModelError(f"{path}: the devices add to the output noise within {100 * error:.2g}% only")
    return frequency, (total_power - flicker_power) / transimpedance ** 2, flicker_power / transimpedance ** 2


def transistor_enc(folder):
    spectrum = read_wrdata(os.path.join(folder, "transistor_spectrum.dat"))
    frequency, density = column(spectrum, "frequency"), column(spectrum, "onoise_spectrum")
    data = read_wrdata(os.path.join(folder, "transistor_pulse.dat"))
    time, current = column(data, "time"), column(data, "i(vqsense)")
    charge = abs(float(np.trapezoid(current, time)))
    if charge < 1e-16:
        raise nm.ModelError("no deposit in the transistor run")
    start = float(time[np.flatnonzero(np.abs(current) > 0.1 * np.max(np.abs(current)))[0]])
    amplitude, peak = nm.pulse_peak(time, column(data, "v(slow)"), start)
    return math.sqrt(nm.integral(density ** 2, frequency)) / (amplitude / charge) / nm.ELECTRON_C, peak


# slow shaper block: follower and shaper_slow driven at amp by the ideal preamplifier's output

def shaper_deck(amp_v, step_v, decay_s):
    source = (f"vamp amp 0 dc {amp_v:.6g} ac 1 exp({amp_v:.6g} {amp_v - step_v:.6g} {STEP_START_S:g} 1n "
              f"{STEP_START_S + 10e-9:g} {decay_s:.6g})")
    control = ["op", f"ac {SWEEP}", "let h_real = real(v(slow))", "let h_imag = imag(v(slow))",
               "wrdata shaper_transfer.dat h_real h_imag",
               f"noise v(slow) vamp {SWEEP}", "setplot noise1", "wrdata shaper_noise.dat onoise_spectrum",
               "save v(slow)", "tran 5n 20u 0 10n", "wrdata shaper_pulse.dat v(slow)"]
    return deck("mastrel model: slow shaper block driven at amp", [source], control)


def complex_transfer(path, real, imaginary):
    data = read_wrdata(path)
    return column(data, "frequency"), column(data, real) + 1j * column(data, imaginary)


def same_grid(*grids):
    for grid in grids[1:]:
        if len(grid) != len(grids[0]) or np.max(np.abs(grid / grids[0] - 1)) > 1e-6:
            raise nm.ModelError("the block runs do not share one frequency grid")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    detector = os.environ["SIGNOFF_CD"]
    detector_f = farads(detector)

    simulate(folder, "preamp", preamp_deck(detector))
    amp_v = float(column(read_wrdata(os.path.join(folder, "pre_levels.dat"), fewest=1), "v(amp)")[0])
    frequency, transfer = complex_transfer(os.path.join(folder, "pre_transfer.dat"), "z_real", "z_imag")
    resistance, capacitance = nm.feedback(frequency, -1 / transfer, FEEDBACK_RESISTANCE_BAND_HZ, FEEDBACK_CAPACITANCE_BAND_HZ)

    splits = [farads(text) for text in SPLIT_CAPACITANCES]
    white, flicker = [], []
    for text in SPLIT_CAPACITANCES:
        grid, white_a2, flicker_a2 = input_noise(os.path.join(folder, f"pre_noise_{text}.raw"))
        same_grid(frequency, grid)
        white.append(white_a2)
        flicker.append(flicker_a2)
    input_f = nm.input_capacitance_f(splits, np.add(white, flicker), frequency, INPUT_CAPACITANCE_BAND_HZ)
    parallel_white, series_white = nm.split_series_parallel(splits, np.array(white), frequency, input_f)
    parallel_flicker, series_flicker = nm.split_series_parallel(splits, np.array(flicker), frequency, input_f)

    # the step of a 59.54 keV deposit on the ideal preamplifier, decaying with Rf Cf
    charge = nm.AM241_EV / nm.PAIR_ENERGY_EV * nm.ELECTRON_C
    simulate(folder, "shaper", shaper_deck(amp_v, charge / capacitance, resistance * capacitance))
    shaper_grid, shaper_gain = complex_transfer(os.path.join(folder, "shaper_transfer.dat"), "h_real", "h_imag")
    noise = read_wrdata(os.path.join(folder, "shaper_noise.dat"))
    same_grid(frequency, shaper_grid, column(noise, "frequency"))
    pulse = read_wrdata(os.path.join(folder, "shaper_pulse.dat"))
    amplitude, peaking = nm.pulse_peak(column(pulse, "time"), column(pulse, "v(slow)"), STEP_START_S)
    volts_per_coulomb = amplitude / charge

    weighting = nm.weighting_s(nm.preamp_transimpedance_ohm(frequency, resistance, capacitance), shaper_gain, volts_per_coulomb)
    total_f = detector_f + input_f
    terms = {
        "enc_series_white_e": nm.enc_series_white_e(series_white, total_f, frequency, weighting),
        "enc_series_flicker_e": nm.enc_series_flicker_e(series_flicker, total_f, frequency, weighting),
        "enc_parallel_e": nm.enc_parallel_e(parallel_white + parallel_flicker, frequency, weighting),
        "enc_shaper_e": nm.enc_output_e(column(noise, "onoise_spectrum") ** 2, frequency, volts_per_coulomb),
    }
    model = nm.quadrature(*terms.values())
    transistor, transistor_peak = transistor_enc(folder)

    figures = {
        "enc_model_e": model,
        "enc_transistor_e": transistor,
        "enc_error_pct": nm.enc_error_pct(model, transistor),
        "fwhm_kev": nm.fwhm_kev(model, nm.AM241_EV),
        "fwhm_co57_kev": nm.fwhm_kev(model, nm.CO57_EV),
        **terms,
        "rf_mohm": resistance * 1e-6,
        "cf_ff": capacitance * 1e15,
        "cin_pf": input_f * 1e12,
        "model_peak_us": peaking * 1e6,
        "transistor_peak_us": transistor_peak * 1e6,
        "model_gain_mv_fc": volts_per_coulomb * 1e-12,
    }
    where = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("corner", "vdd", "temp", "cd", "ileak")}
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump({"where": where, "figures": figures}, handle, indent=1)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise nm.ModelError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (nm.ModelError, MeasureError, KeyError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
