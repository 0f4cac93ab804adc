"""Figures from the waveforms and spectra that the benches write with wrdata."""

import math
import os
import subprocess
import sys

import numpy as np

ELECTRON = 1.602176634e-19

# instance path of mastrel_top in the benches that use it
TOP = "xtop."

# A pulse counts as present above half of the lowest slow gain of the specification (15 mV/fC).
PRESENT_MV_PER_FC = 7.5

# deposits in the calib bench's bisection of the pulse threshold
BISECTION_STEPS = 6


class MeasureError(Exception):
    pass


def read_wrdata(path, fewest=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < fewest + 1:
        raise MeasureError(f"{path}: fewer than {fewest} rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} names of the header")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: rows[:, column] for column, name in enumerate(names)}


def column(data, name):
    if name not in data:
        raise MeasureError(f"no vector {name} in the data")
    return data[name]


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the run")
    return float(np.interp(when, time, values))


def mean_over(time, values, start, stop):
    """Time-weighted mean between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    span_time = np.concatenate(([start], time[inside], [stop]))
    span_values = np.interp(span_time, time, values)
    return float(np.trapezoid(span_values, span_time) / (stop - start))


def deposits(time, current):
    """Start time and charge of each detector current pulse."""
    peak = np.max(np.abs(current)) if len(current) else 0.0
    if peak <= 0:
        raise MeasureError("no deposit current")
    flowing = np.abs(current) > 0.1 * peak
    starts = np.flatnonzero(flowing[1:] & ~flowing[:-1]) + 1
    ends = np.flatnonzero(~flowing[1:] & flowing[:-1]) + 1
    if flowing[0] or len(ends) < len(starts):
        raise MeasureError("a deposit current pulse is cut off by the run")
    found = []
    for first, last in zip(starts, ends):
        # the whole pulse, from the sample before it rises to the sample after it falls
        span = slice(max(first - 2, 0), min(last + 2, len(time)))
        level = 0.1 * peak * np.sign(current[first])
        rise = time[first - 1] + (level - current[first - 1]) * (time[first] - time[first - 1]) / (current[first] - current[first - 1])
        found.append((float(rise), float(abs(np.trapezoid(current[span], time[span])))))
    return found


def deposit(time, current):
    found = deposits(time, current)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} deposits where one was expected")
    return found[0]


def pulse(time, values, start, window):
    """Baseline over the microsecond before start, then amplitude and time to the highest point within window."""
    baseline = mean_over(time, values, start - 1e-6, start)
    inside = np.flatnonzero((time >= start) & (time <= start + window))
    if len(inside) < 3:
        raise MeasureError(f"too few points in the pulse window after {start:g} s")
    top = inside[np.argmax(values[inside])]
    peak_time, peak_value = time[top], values[top]
    if inside[0] < top < inside[-1]:
        # a parabola through the three highest points
        t = time[top - 1:top + 2] - time[top]
        v = values[top - 1:top + 2]
        a, b, c = np.polyfit(t, v, 2)
        if a < 0:
            offset = -b / (2 * a)
            if t[0] <= offset <= t[2]:
                peak_time, peak_value = time[top] + offset, c - b * b / (4 * a)
    return baseline, float(peak_value - baseline), float(peak_time - start)


def rising_edges(time, values, low, high, after=None):
    """Rising crossings of high, each armed again only after a fall below low."""
    if after is not None:
        values = values[time >= after]
    count, armed = 0, values[0] < low if len(values) else False
    for value in values:
        if armed and value > high:
            count, armed = count + 1, False
        elif value < low:
            armed = True
    return count


def first_crossing(time, values, level, rising, after):
    """Time at which values first cross level in the given direction after a time."""
    keep = time >= after
    t, v = time[keep], values[keep]
    above = v > level
    steps = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    if len(steps) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    k = steps[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def enc(frequency, density, volts_per_electron):
    """Equivalent noise charge in electrons from an output noise density in V/sqrt(Hz)."""
    if volts_per_electron <= 0:
        raise MeasureError("the gain per electron must be positive")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies must rise")
    return math.sqrt(np.trapezoid(density ** 2, frequency)) / volts_per_electron


def code(data, vdd, when, path=""):
    """Trim code at a time, from the logic's l_trim nets under the instance path (xtop. for mastrel_top)."""
    bits = [value_at(column(data, "time"), column(data, f"v({path}l_trim{bit})"), when) > vdd / 2 for bit in range(5)]
    return sum(1 << bit for bit, high in enumerate(bits) if high)


def channel(folder, vdd):
    data = read_wrdata(os.path.join(folder, "channel.dat"))
    time = column(data, "time")
    start, charge = deposit(time, column(data, "i(vqsense)"))
    femtocoulombs = charge * 1e15
    figures = {}
    for name, window in (("slow", 8e-6), ("fast", 2e-6)):
        baseline, amplitude, peak = pulse(time, column(data, f"v({name})"), start, window)
        figures[f"{name}_gain_mv_fc"] = amplitude * 1e3 / femtocoulombs
        figures[f"{name}_peak_us"] = peak * 1e6
        figures[f"{name}_baseline_v"] = baseline
    # Hits count from halfway between the end of the search and the deposit, where the output
    # must be low: one stuck high then counts none, instead of one edge as the mute releases.
    done = first_crossing(time, column(data, "v(done)"), vdd / 2, True, 0.0)
    idle_start = done + 0.5 * (start - done)
    figures["quiet_hits"] = rising_edges(time, column(data, "v(hit)"), 0.3 * vdd, 0.7 * vdd, after=idle_start)
    figures["trim_code"] = code(data, vdd, start, TOP)
    noisy = read_wrdata(os.path.join(folder, "channel_noisy.dat"))
    noisy_time = column(noisy, "time")
    figures["hits"] = rising_edges(noisy_time, column(noisy, "v(hit)"), 0.3 * vdd, 0.7 * vdd, after=idle_start)
    figures["noisy_trim_code"] = code(noisy, vdd, start, TOP)
    figures["power_mw"] = -vdd * mean_over(time, column(data, "i(vdd)"), idle_start, start) * 1e3
    return figures


def powerup(folder, vdd):
    """Two calibrations after a supply ramp, the second with the logic alone reset, then a deposit."""
    data = read_wrdata(os.path.join(folder, "powerup.dat"))
    time = column(data, "time")
    start, charge = deposit(time, column(data, "i(vqsense)"))
    figures = {}
    _, amplitude, peak = pulse(time, column(data, "v(slow)"), start, 8e-6)
    figures["slow_gain_mv_fc"] = amplitude * 1e3 / (charge * 1e15)
    figures["slow_peak_us"] = peak * 1e6

    done = column(data, "v(done)")
    first_done = first_crossing(time, done, vdd / 2, True, 0.0)
    logic_reset = first_crossing(time, done, vdd / 2, False, first_done)
    second_done = first_crossing(time, done, vdd / 2, True, logic_reset)
    if not second_done < start:
        raise MeasureError("the deposit comes before the second calibration is done")
    # From 5 us after the first search, once the mute has released and the output must be low,
    # so that a step of the second search reaching hit counts, and an output stuck high counts none.
    figures["hits"] = rising_edges(time, column(data, "v(hit)"), 0.3 * vdd, 0.7 * vdd, after=first_done + 5e-6)
    first_code = code(data, vdd, 0.5 * (first_done + logic_reset), TOP)
    second_code = code(data, vdd, start, TOP)
    figures["trim_code"] = first_code
    figures["second_code"] = second_code
    figures["code_change"] = abs(second_code - first_code)

    # fast baseline against vref over the microsecond before each start pulse
    starts = column(data, "v(start)")
    first_start = first_crossing(time, starts, vdd / 2, True, 0.0)
    second_start = first_crossing(time, starts, vdd / 2, True, logic_reset)
    offset = column(data, "v(fast)") - column(data, "v(vref)")
    at_first = mean_over(time, offset, first_start - 1e-6, first_start)
    at_second = mean_over(time, offset, second_start - 1e-6, second_start)
    figures["fast_baseline_start_mv"] = at_first * 1e3
    figures["fast_baseline_drift_mv"] = abs(at_second - at_first) * 1e3

    # bias lines and amp at the first start against the settled operating point
    settled = read_wrdata(os.path.join(folder, "powerup_op.dat"), fewest=1)
    levels = read_wrdata(os.path.join(folder, "powerup_levels.dat"))
    level_time = column(levels, "time")
    def error(name):
        return abs(value_at(level_time, column(levels, name), first_start) - float(column(settled, name)[0]))

    figures["bias_error_mv"] = 1e3 * max(error(f"v({TOP}xch.{name})") for name in ("amp", "nsink", "vbpf", "vcn"))
    # The follower sink's gate filter does not reach its operating-point level within the run at
    # ss_cold, so it is printed, not held.
    figures["vfsf_error_mv"] = 1e3 * error(f"v({TOP}xch.vfsf)")
    settled_offset = float(column(settled, "v(fast)")[0] - column(settled, "v(vref)")[0])
    figures["fast_baseline_error_mv"] = abs(at_first - settled_offset) * 1e3

    # how far any saved node leaves the rails during the run
    supply = column(levels, "v(vdd)")
    excursion = 0.0
    for name, values in levels.items():
        if name not in ("time", "v(vdd)"):
            excursion = max(excursion, float(np.max(values - supply)), float(np.max(-values)))
    figures["rail_excursion_v"] = excursion
    return figures


def present(amplitude, charge):
    if amplitude * 1e3 < PRESENT_MV_PER_FC * charge * 1e15:
        raise MeasureError(f"no pulse: {amplitude * 1e3:.3g} mV for {charge * 1e15:.3g} fC")


def noise(folder, vdd):
    pulse_data = read_wrdata(os.path.join(folder, "noise_pulse.dat"))
    time = column(pulse_data, "time")
    start, charge = deposit(time, column(pulse_data, "i(vqsense)"))
    _, amplitude, peak = pulse(time, column(pulse_data, "v(slow)"), start, 8e-6)
    present(amplitude, charge)
    spectrum = read_wrdata(os.path.join(folder, "noise_spectrum.dat"))
    volts_per_electron = amplitude / (charge / ELECTRON)
    return {
        "enc_e": enc(column(spectrum, "frequency"), column(spectrum, "onoise_spectrum"), volts_per_electron),
        "slow_gain_mv_fc": amplitude * 1e3 / (charge * 1e15),
        "slow_peak_us": peak * 1e6,
    }


# groups of the noise budget: a device belongs to the first group whose pattern its name contains
BUDGET_GROUPS = (
    ("input", ".xpre.xm1."),
    ("rf", ".xpre.xrf."),
    ("folding_sinks", ".xpre.xmns", ".xpre.xrns"),
    ("preamp_other", ".xpre."),
    ("preamp_bias", ".xpbias."),
    ("replica", ".xrf."),
    ("slow_shaper", ".xslow."),
    ("leakage_shot", "rshot"),
)
NOISE_SOURCES = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
RESISTOR_SOURCES = ("_thermal", "_1overf")
BOLTZMANN = 1.380649e-23


def read_raw(path):
    """Vectors of an ngspice ASCII raw file with one plot."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    names = [line.split()[1] for line in lines[first:first + count]]
    words = " ".join(lines[values_at:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} values for {points} points of {count} vectors")
    try:
        table = np.array([float(word) for word in words]).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    return {name: table[:, index] for index, name in enumerate(names)}


def device_noise(vectors, prefix):
    """Each device's output noise under a vector prefix, its own noise sources left out.

    ngspice names a transistor's entry PREFIX.m.NAME and its sources PREFIX.m.NAME.SOURCE, and a
    resistor's PREFIX_r.NAME with its sources PREFIX_r.NAME_thermal and _1overf.
    """
    found = {}
    for name, values in vectors.items():
        bare = name[2:-1] if name.startswith(("v(", "i(")) else name
        # the analysis's own total would read as a resistor named spectrum
        if bare == prefix + "_spectrum":
            continue
        if bare.startswith(prefix + "."):
            device = bare[len(prefix) + 1:]
            if device.rsplit(".", 1)[-1] in NOISE_SOURCES:
                continue
        elif bare.startswith(prefix + "_"):
            device = bare[len(prefix) + 1:]
            if device.endswith(RESISTOR_SOURCES):
                continue
        else:
            continue
        found[device] = values
    if not found:
        raise MeasureError(f"no device noise under {prefix}")
    return found


def budget(folder, vdd):
    """Share of the slow output's noise power by block, and Rf's noise against 2 q (I_F + I_R)."""
    totals = {device: float(values[0]) for device, values in
              device_noise(read_raw(os.path.join(folder, "noise_devices.raw")), "onoise_total").items()}
    power = sum(value ** 2 for value in totals.values())
    shares = dict.fromkeys([group[0] for group in BUDGET_GROUPS] + ["other"], 0.0)
    for device, value in totals.items():
        group = next((entry[0] for entry in BUDGET_GROUPS if any(p in "." + device for p in entry[1:])), "other")
        shares[group] += value ** 2 / power
    figures = {f"share_{group}_pct": 100 * share for group, share in shares.items()}

    spectra = read_raw(os.path.join(folder, "noise_device_spectra.raw"))
    frequency = column(spectra, "frequency")
    transimpedance = column(spectra, "onoise_spectrum") / column(spectra, "inoise_spectrum")
    rf = [values for device, values in device_noise(spectra, "onoise").items() if ".xpre.xrf." in "." + device]
    if len(rf) != 1:
        raise MeasureError(f"{len(rf)} devices match Rf")
    current_noise = rf[0] / transimpedance
    levels = read_wrdata(os.path.join(folder, "noise_levels.dat"), fewest=1)
    leakage = float(os.environ["SIGNOFF_ILEAK"].replace("n", "e-9"))
    thermal = BOLTZMANN * (float(os.environ["SIGNOFF_TEMP"]) + 273.15) / ELECTRON
    vds = float(column(levels, "v(in)")[0] - column(levels, "v(xch.amp)")[0])
    shot = 2 * ELECTRON * leakage / math.tanh(vds / (2 * thermal))
    figures["rf_vds_mv"] = vds * 1e3
    for hertz in (20e3, 80e3, 300e3):
        density = float(np.interp(math.log(hertz), np.log(frequency), current_noise))
        figures[f"rf_noise_{hertz / 1e3:.0f}k_over_shot"] = density ** 2 / shot
    return figures


def baseline_run(time, slow, levels, found):
    """Figures of one leakage: the lone deposit, the pair 20 us apart and the 122.06 keV deposit."""
    (lone, lone_charge), (first, _), (second, second_charge), (high, high_charge) = found
    base, amplitude, peak = pulse(time, slow, lone, 8e-6)
    present(amplitude, lone_charge)
    gain = amplitude / lone_charge
    figures = {"baseline_{}_v": base, "slow_gain_{}_mv_fc": gain * 1e-12, "slow_peak_{}_us": peak * 1e6}

    # Largest excursion of the tail from the baseline, either sign, before the pair: the dip
    # anywhere after the peak, and a rise once the pulse's own tail has gone (12 peaking times
    # leave under 0.1% of a CR-RC pulse).
    dip_window = (time > lone + peak) & (time < first - 1e-6)
    rise_window = (time > lone + 12 * peak) & (time < first - 1e-6)
    if not np.any(rise_window):
        raise MeasureError("no samples between the lone deposit's tail and the pair")
    dip = base - float(np.min(slow[dip_window]))
    rise = float(np.max(slow[rise_window])) - base
    figures["tail_{}_pct"] = 100 * max(dip, rise) / amplitude

    # the second of the pair, from the baseline before the first, against the lone one
    pair_base = mean_over(time, slow, first - 1e-6, first)
    inside = (time >= second) & (time <= second + 8e-6)
    top = float(np.max(slow[inside]))
    figures["pileup_{}_pct"] = abs(100 * ((top - pair_base) / second_charge / gain - 1))
    _, high_amplitude, _ = pulse(time, slow, high, 8e-6)
    present(high_amplitude, high_charge)
    figures["linearity_{}_pct"] = abs(100 * (high_amplitude / high_charge / gain - 1))

    level = {node: value_at(time, values, lone) for node, values in levels.items()}
    figures["in_{}_v"], figures["amp_{}_v"], figures["out_{}_v"] = level["in"], level["xch.amp"], level["xch.out"]
    # Rf carries the leakage at these levels, drain on `in`, source on `amp`
    figures["rf_vds_{}_mv"] = (level["in"] - level["xch.amp"]) * 1e3
    figures["rf_vgs_{}_v"] = level["xch.vgrf"] - level["xch.amp"]
    return figures


def baseline(folder, vdd):
    """Four deposits at 0.05 nA, the leakage stepped to 0.5 nA, the same four again."""
    data = read_wrdata(os.path.join(folder, "baseline.dat"))
    time = column(data, "time")
    found = deposits(time, column(data, "i(vqsense)"))
    if len(found) != 8:
        raise MeasureError(f"{len(found)} deposits where eight were expected")
    slow = column(data, "v(slow)")
    levels = {node: column(data, f"v({node})") for node in ("in", "xch.amp", "xch.out", "xch.vgrf")}
    figures = {}
    for label, group in (("low", found[:4]), ("high", found[4:])):
        figures.update({name.format(label): value for name, value in baseline_run(time, slow, levels, group).items()})
    # a magnitude: a fall of the baseline counts as much as a rise
    figures["slow_shift_mv"] = abs(figures["baseline_high_v"] - figures["baseline_low_v"]) * 1e3
    figures["slow_gain_change_pct"] = 100 * (figures["slow_gain_high_mv_fc"] / figures["slow_gain_low_mv_fc"] - 1)
    return figures


def ramps(time, values, shortest=2e-6, falling=False):
    """Spans of at least shortest over which values rise (or fall) steadily, as (start, stop) pairs.

    The waveform is resampled every 100 ns, so that a glitch coupled into the threshold
    (the mux switching, a clock edge) neither starts a ramp nor splits one.
    """
    grid = np.arange(time[0], time[-1], 100e-9)
    if len(grid) < 3:
        raise MeasureError("the run is too short to hold a ramp")
    slope = np.diff(np.interp(grid, time, values)) / 100e-9
    if falling:
        slope = -slope
    steady = np.percentile(slope, 95)
    if steady <= 0:
        raise MeasureError(f"the threshold never {'falls' if falling else 'rises'}")
    moving = np.concatenate(([False], slope > 0.25 * steady, [False]))
    starts = np.flatnonzero(moving[1:] & ~moving[:-1])
    stops = np.flatnonzero(~moving[1:] & moving[:-1])
    return [(float(grid[a]), float(grid[b])) for a, b in zip(starts, stops) if grid[b] - grid[a] >= shortest]


def trip_point(time, threshold, output, start, stop, vdd):
    """Threshold at which the output is high half the time, over a linear ramp either way.

    The output is high while the threshold lies below the trip point. With noise, the chance
    that it is high falls from 1 to 0 across the trip point, so over a linear ramp the share of
    time high, times the ramp's span, is the distance from the ramp's lower end to the trip point.
    """
    first, last = value_at(time, threshold, start), value_at(time, threshold, stop)
    low, high = min(first, last), max(first, last)
    at_low, at_high = (start, stop) if first < last else (stop, start)
    if value_at(time, output, at_low) < vdd / 2 or value_at(time, output, at_high) > vdd / 2:
        raise MeasureError(f"the trip point lies outside the ramp from {first:.4g} to {last:.4g} V")
    share = mean_over(time, (output > vdd / 2).astype(float), start, stop)
    return low + share * (high - low)


def swept_trip_point(time, threshold, output, vdd):
    """Mean of the trip points read on one rising and one falling ramp, in which the
    comparator's delay and any hysteresis cancel; also each of the two."""
    rising, falling = ramps(time, threshold), ramps(time, threshold, falling=True)
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError(f"{len(rising)} rising and {len(falling)} falling ramps where one of each was expected")
    up = trip_point(time, threshold, output, *rising[0], vdd)
    down = trip_point(time, threshold, output, *falling[0], vdd)
    return (up + down) / 2, up, down


def static_trip_point(threshold, output, vdd):
    """Threshold of a DC sweep at which the output falls through vdd / 2, exactly once."""
    if len(threshold) < 3 or np.any(np.diff(threshold) <= 0):
        raise MeasureError("the swept threshold must rise")
    high = output > vdd / 2
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if len(falls) != 1 or np.any(~high[:falls[0] + 1]) or np.any(high[falls[0] + 1:]):
        raise MeasureError(f"the output crosses vdd / 2 {np.count_nonzero(high[:-1] != high[1:])} times in the sweep")
    k = falls[0]
    return float(threshold[k] + (vdd / 2 - output[k]) * (threshold[k + 1] - threshold[k]) / (output[k + 1] - output[k]))


def pulse_step(data, vdd):
    """Charge of one bisection step's deposit, the hits after it, and vth - vref."""
    time, hit = column(data, "time"), column(data, "v(hit)")
    start, charge = deposit(time, column(data, "i(vqsense)"))
    if rising_edges(time[time < start], hit[time < start], 0.3 * vdd, 0.7 * vdd) or hit[0] > 0.3 * vdd:
        raise MeasureError(f"hit is high before the deposit at {start:g} s")
    hits = rising_edges(time, hit, 0.3 * vdd, 0.7 * vdd, after=start)
    programmed = mean_over(time, column(data, "v(vth)") - column(data, "v(vref)"), time[0], start)
    return charge, hits, programmed


def fifty_percent(steps):
    """Charge halfway between the heaviest deposit that did not fire and the lightest that did."""
    fired = [charge for charge, hit in steps if hit]
    missed = [charge for charge, hit in steps if not hit]
    if not fired or not missed:
        raise MeasureError(f"the bisection never {'fired' if not fired else 'missed'}, so its range holds no 50% point")
    if max(missed) >= min(fired):
        raise MeasureError(f"a deposit of {max(missed):.4g} C missed while one of {min(fired):.4g} C fired")
    return (max(missed) + min(fired)) / 2


def calib(folder, vdd):
    def path(name):
        return os.path.join(folder, name)

    # fast gain and baseline from the 59.54 keV deposit after the ramps
    ramp = read_wrdata(path("calib_ramp.dat"))
    time, fast, reference = column(ramp, "time"), column(ramp, "v(fast)"), column(ramp, "v(vref)")
    start, charge = deposit(time, column(ramp, "i(vqsense)"))
    _, amplitude, _ = pulse(time, fast, start, 2e-6)
    present(amplitude, charge)
    volts_per_fc = amplitude / (charge * 1e15)

    # Trip points against vref, the zero of the programmed threshold and the level the search
    # compares fast with, so the fast shaper's own offset counts before the trim and not after it.
    before = time < start - 1e-6
    residual, _, _ = swept_trip_point(time[before], column(ramp, "v(vth)")[before], column(ramp, "v(hit)")[before], vdd)
    residual -= mean_over(time, reference, time[0], start)
    static = {}
    for name in ("raw", "residual"):
        sweep = read_wrdata(path(f"calib_dc_{name}.dat"))
        static[name] = static_trip_point(column(sweep, "v(vth)"), column(sweep, "v(disc)"), vdd) - float(np.mean(column(sweep, "v(vref)")))

    search = read_wrdata(path("calib_search.dat"))
    search_time = column(search, "time")
    first_crossing(search_time, column(search, "v(done)"), vdd / 2, True, 0.0)

    # A deposit that fires twice counts as fired; such steps are counted as a figure of their own.
    steps = [pulse_step(read_wrdata(path(f"calib_step{index}.dat")), vdd) for index in range(1, BISECTION_STEPS + 1)]
    threshold = fifty_percent([(step_charge, hits > 0) for step_charge, hits, _ in steps]) * 1e15
    programmed = float(np.mean([level for _, _, level in steps])) / volts_per_fc

    noise = read_raw(path("calib_noise.raw"))
    if len(noise.get("v(onoise_total)", ())) != 1:
        raise MeasureError("calib_noise.raw: no single onoise_total")
    fast_noise = float(noise["v(onoise_total)"][0])
    return {
        "raw_fc": static["raw"] / volts_per_fc,
        "residual_fc": residual / volts_per_fc,
        "raw_mv": static["raw"] * 1e3,
        "residual_mv": residual * 1e3,
        "residual_dc_mv": static["residual"] * 1e3,
        "trim_code": code(search, vdd, search_time[-1]),
        "fast_gain_mv_fc": volts_per_fc * 1e3,
        "fast_offset_mv": (mean_over(time, fast, start - 1e-6, start) - mean_over(time, reference, start - 1e-6, start)) * 1e3,
        "fast_noise_mv": fast_noise * 1e3,
        "noise_fc": fast_noise / volts_per_fc,
        "programmed_fc": programmed,
        "threshold_fc": threshold,
        "threshold_error_fc": threshold - programmed,
        "double_hit_steps": sum(1 for _, hits, _ in steps if hits > 1),
    }


# ngspice can exit 0 after a failed analysis, and a failed operating point silently becomes a
# transient one, so the log is read as well
FAILED = ("simulation(s) aborted", "Error", "doAnalyses:", "Timestep too small", "singular matrix", "Transient op")


def simulate(folder, name, text):
    """Write NAME.sp into the folder, run ngspice on it, and fail on its exit status or its log."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log")) as log:
        text = log.read()
    for mark in FAILED:
        if mark in text:
            raise MeasureError(f"{name}: ngspice reports '{mark}', see {name}.log")
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}, see {name}.log")


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: measure.py {{{'|'.join(BENCHES)}}}  (reads $SIGNOFF_DIR, $SIGNOFF_VDD)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = BENCHES[argv[1]](folder, vdd)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


BENCHES = {"channel": channel, "noise": noise, "budget": budget, "baseline": baseline, "calib": calib, "powerup": powerup}

if __name__ == "__main__":
    sys.exit(main(sys.argv))
