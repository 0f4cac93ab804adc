"""Model bench: block runs at the corner, the noise model, and the transistors' own ENC beside it."""

import json
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import measure  # noqa: E402
from measure import MeasureError, column, device_noise, read_raw, read_wrdata  # noqa: E402
from model import noise_model as nm  # noqa: E402

# detector capacitances of the series and parallel split, the ends and middle of the sweep
SPLIT_CAPACITANCES = ("1p", "4p", "7p")
SWEEP = "dec 40 100 100Meg"
FEEDBACK_RESISTANCE_BAND_HZ = (100, 300)
FEEDBACK_CAPACITANCE_BAND_HZ = (30e3, 300e3)
INPUT_CAPACITANCE_BAND_HZ = (100e3, 1e6)
STEP_START_S = 2e-6

# Bands where each scalar is read. Each is placed where its term's weight lies for a 2 us CR-RC,
# and where the three-capacitance fit leaves that part clean.
SERIES_WHITE_BAND_HZ = (100e3, 1e6)
FLICKER_BAND_HZ = (20e3, 300e3)
PARALLEL_BAND_HZ = (1e3, 30e3)
SHAPER_BAND_HZ = (30e3, 300e3)

INPUT_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
INPUT_PARAMETERS = ("gm", "cgg", "id")


def farads(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?[a-z]*", text.lower())
    if not match:
        raise nm.ModelError(f"'{text}' is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1)


# input device and wiring of `in`, found by their nets because extraction renumbers the devices

def preamp_cell(netlist):
    """Instance lines of the preamp subcircuit as lists of lower-case words, continuations joined."""
    lines, inside, found = [], False, False
    with open(netlist) as handle:
        for raw in handle:
            text = raw.split("$", 1)[0].strip().lower()
            if not text or text.startswith("*"):
                continue
            words = text.split()
            if words[0] == ".subckt":
                inside = found = words[1] == "preamp"
            elif words[0] == ".ends":
                if inside:
                    return lines
            elif inside and words[0].startswith("+") and lines:
                lines[-1] += text[1:].split()
            elif inside:
                lines.append(words)
    raise nm.ModelError(f"{netlist}: {'no .ends after' if found else 'no'} subcircuit preamp")


def input_devices(lines):
    """The fingers of the input device: gate on in, drain and source on fold and vdd."""
    names = [words[0] for words in lines
             if words[0].startswith("x") and len(words) > 5 and words[5] == INPUT_MODEL
             and words[2] == "in" and {words[1], words[3]} == {"fold", "vdd"}]
    if not names:
        raise nm.ModelError("no input device (gate on in, between fold and vdd) in the preamp")
    return names


def wiring_capacitance(lines):
    """Extracted capacitance from in to every net but fb, whose share is already in Cf."""
    total = 0.0
    for words in lines:
        if words[0].startswith("c") and len(words) > 3 and "in" in words[1:3] and "fb" not in words[1:3]:
            total += spice_number(words[3])
    return total


def deck(title, body, control, header=None, netlist=None):
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    lines = [title, f".include {header}", f".include {netlist}", ".param tdep=5u"]
    lines += [f".include {os.path.join(ROOT, 'benches', name)}" for name in ("bias.inc", "detector.inc", "model_chain.inc")]
    lines += body + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii"]
    return "\n".join(lines + control + ["quit", ".endc", ".end", ""])


def simulate(folder, name, text):
    try:
        measure.simulate(folder, name, text)
    except MeasureError as error:
        raise nm.ModelError(str(error)) from error


# preamplifier block: transfer, device spectra at three detector capacitances, transistor ENC

def preamp_deck(detector, devices):
    sums = []
    for parameter in INPUT_PARAMETERS:
        sums.append(f"let input_{parameter} = 0")
        sums += [f"let input_{parameter} = input_{parameter} + @m.xpre.{name}.m{INPUT_MODEL}[{parameter}]"
                 for name in devices]
    control = ["op", *sums,
               "wrdata pre_levels.dat v(amp) v(in) v(out) " + " ".join(f"input_{name}" for name in INPUT_PARAMETERS),
               f"ac {SWEEP}", "let z_real = real(v(amp))", "let z_imag = imag(v(amp))",
               "wrdata pre_transfer.dat z_real z_imag"]
    plot = 0
    for capacitance in SPLIT_CAPACITANCES:
        plot += 1
        control += [f"alterparam cd={capacitance}", "reset", f"noise v(amp) inoise {SWEEP} 1",
                    f"setplot noise{2 * plot - 1}", f"write pre_noise_{capacitance}.raw all"]
    plot += 1
    control += [f"alterparam cd={detector}", "reset", "noise v(slow) inoise dec 50 100 100Meg",
                f"setplot noise{2 * plot - 1}", "wrdata noise_spectrum.dat onoise_spectrum",
                "save v(slow) i(vqsense)", "tran 5n 20u 0 10n", "wrdata noise_pulse.dat v(slow) i(vqsense)"]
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
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    leakage_a = spice_number(os.environ["SIGNOFF_ILEAK"])
    cell = preamp_cell(os.environ["SIGNOFF_NETLIST"])

    # preamplifier block
    simulate(folder, "preamp", preamp_deck(detector, input_devices(cell)))
    levels = read_wrdata(os.path.join(folder, "pre_levels.dat"), fewest=1)
    level = {name: float(values[0]) for name, values in levels.items()}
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
    _, series_flicker = nm.split_series_parallel(splits, np.array(flicker), frequency, input_f)

    # The spectra end here: the model sees only these scalars and the shaping.
    series_v = nm.white_density(series_white, frequency, SERIES_WHITE_BAND_HZ)
    flicker_v2 = nm.flicker_coefficient(series_flicker, frequency, FLICKER_BAND_HZ)
    parallel_a = nm.white_density(parallel_white, frequency, PARALLEL_BAND_HZ)

    # slow shaper block, driven by the step of a 59.54 keV deposit on the ideal preamplifier
    charge = nm.AM241_EV / nm.PAIR_ENERGY_EV * nm.ELECTRON_C
    simulate(folder, "shaper", shaper_deck(level["v(amp)"], charge / capacitance, resistance * capacitance))
    shaper_grid, shaper_gain = complex_transfer(os.path.join(folder, "shaper_transfer.dat"), "h_real", "h_imag")
    noise = read_wrdata(os.path.join(folder, "shaper_noise.dat"))
    same_grid(frequency, shaper_grid, column(noise, "frequency"))
    shaper_v = nm.referred_density(column(noise, "onoise_spectrum"), shaper_gain, frequency, SHAPER_BAND_HZ)
    pulse = read_wrdata(os.path.join(folder, "shaper_pulse.dat"))
    amplitude, peaking = nm.pulse_peak(column(pulse, "time"), column(pulse, "v(slow)"), STEP_START_S)
    volts_per_coulomb = amplitude / charge

    # model
    weighting = nm.weighting_s(nm.preamp_transimpedance_ohm(frequency, resistance, capacitance), shaper_gain, volts_per_coulomb)
    total_f = detector_f + input_f
    terms = {
        "enc_series_white_e": nm.enc_series_white_e(series_v, total_f, frequency, weighting),
        "enc_series_flicker_e": nm.enc_series_flicker_e(flicker_v2, total_f, frequency, weighting),
        "enc_parallel_e": nm.enc_parallel_e(parallel_a, frequency, weighting),
        "enc_shaper_e": nm.enc_shaper_e(shaper_v, frequency, shaper_gain, volts_per_coulomb),
    }
    model = nm.quadrature(*terms.values())

    # transistors, measured as the noise bench measures them
    transistor = measure.noise(folder, float(os.environ["SIGNOFF_VDD"]))

    rf_vds = level["v(in)"] - level["v(amp)"]
    rf_forward, rf_reverse = nm.rf_currents(leakage_a, rf_vds, temp_c)
    input_capacitance_estimate = level["input_cgg"] + capacitance + wiring_capacitance(cell)
    figures = {
        "enc_model_e": model,
        "enc_transistor_e": transistor["enc_e"],
        "enc_error_pct": nm.enc_error_pct(model, transistor["enc_e"]),
        "fwhm_kev": nm.fwhm_kev(model, nm.AM241_EV),
        "fwhm_co57_kev": nm.fwhm_kev(model, nm.CO57_EV),
        **terms,
        "en_nv": series_v * 1e9,
        "en_estimate_nv": nm.series_estimate(level["input_gm"], temp_c) * 1e9,
        "kf_v2": flicker_v2,
        "in_fa": parallel_a * 1e15,
        "in_estimate_fa": nm.parallel_estimate(leakage_a, rf_vds, temp_c) * 1e15,
        "cin_pf": input_f * 1e12,
        "cin_estimate_pf": input_capacitance_estimate * 1e12,
        "es_nv": shaper_v * 1e9,
        "rf_mohm": resistance * 1e-6,
        "cf_ff": capacitance * 1e15,
        "input_gm_ms": level["input_gm"] * 1e3,
        "input_id_ua": abs(level["input_id"]) * 1e6,
        "input_cgg_pf": level["input_cgg"] * 1e12,
        "rf_vds_mv": abs(rf_vds) * 1e3,
        "rf_forward_pa": rf_forward * 1e12,
        "rf_reverse_pa": rf_reverse * 1e12,
        "model_peak_us": peaking * 1e6,
        "transistor_peak_us": transistor["slow_peak_us"],
        "model_gain_mv_fc": volts_per_coulomb * 1e-12,
        "transistor_gain_mv_fc": transistor["slow_gain_mv_fc"],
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
