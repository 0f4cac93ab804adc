import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def cr_rc(time, start, tau, amplitude):
    """Exact CR-RC (n = 1) step response: peak amplitude at start + tau."""
    x = np.clip(time - start, 0, None) / tau
    return amplitude * x * np.exp(1 - x)


def current_pulse(time, start, charge):
    """The benches' deposit: 1 ns edges, 10 ns flat."""
    corners = [start, start + 1e-9, start + 11e-9, start + 12e-9]
    return np.interp(time, corners, [0, 1, 1, 0], left=0, right=0) * charge / 11e-9


def grid(stop, step, *starts):
    """A coarse time axis, fine across each deposit as ngspice's breakpoints make it."""
    fine = [start + np.arange(0, 13e-9, 0.5e-9) for start in starts]
    return np.unique(np.concatenate([np.arange(0, stop, step), *fine]))


# pulse shape

@pytest.mark.parametrize("tau", [2e-6, 0.3e-6])
def test_cr_rc_peaking_time_and_amplitude(tau):
    time = np.arange(0, 20e-6, 10e-9)
    values = 0.65 + cr_rc(time, 5e-6, tau, 0.05)
    baseline, amplitude, peak = measure.pulse(time, values, 5e-6, 10 * tau)
    assert baseline == pytest.approx(0.65, abs=1e-9)
    assert amplitude == pytest.approx(0.05, rel=1e-4)
    assert peak == pytest.approx(tau, rel=2e-3)


@pytest.mark.parametrize("first, second, peak", [(0.02, 0.04, 10.5e-6), (0.04, 0.02, 0.5e-6)])
def test_pulse_picks_the_higher_of_two_unequal_bumps_in_either_order(first, second, peak):
    time = np.arange(0, 20e-6, 10e-9)
    values = cr_rc(time, 2e-6, 0.5e-6, first) + cr_rc(time, 12e-6, 0.5e-6, second)
    _, amplitude, found = measure.pulse(time, values, 2e-6, 17e-6)
    assert amplitude == pytest.approx(0.04, rel=1e-3)
    assert found == pytest.approx(peak, rel=1e-2)


def test_deposit_charge_and_start():
    time = grid(10e-6, 10e-9, 3e-6)
    start, charge = measure.deposit(time, current_pulse(time, 3e-6, 2.635e-15))
    assert charge == pytest.approx(2.635e-15, rel=2e-2)
    assert start == pytest.approx(3e-6, abs=2e-9)


def test_deposit_counts_two_pulses():
    time = grid(10e-6, 10e-9, 2e-6, 6e-6)
    current = current_pulse(time, 2e-6, 1e-15) + current_pulse(time, 6e-6, 3e-15)
    found = measure.deposits(time, current)
    assert [round(q * 1e15, 1) for _, q in found] == [1.0, 3.0]
    with pytest.raises(measure.MeasureError):
        measure.deposit(time, current)


# noise

def test_enc_from_a_known_white_density():
    frequency = np.linspace(0, 1e6, 1001)
    density = np.full_like(frequency, 1e-6)
    # 1 uV/sqrt(Hz) over 1 MHz is 1 mV rms; at 1 uV per electron that is 1000 e-
    assert measure.enc(frequency, density, 1e-6) == pytest.approx(1000, rel=1e-9)
    assert measure.enc(frequency, 2 * density, 1e-6) == pytest.approx(2000, rel=1e-9)


def test_enc_refuses_a_falling_frequency_axis_and_a_zero_gain():
    with pytest.raises(measure.MeasureError):
        measure.enc(np.array([2.0, 1.0]), np.array([1.0, 1.0]), 1.0)
    with pytest.raises(measure.MeasureError):
        measure.enc(np.array([1.0, 2.0]), np.array([1.0, 1.0]), 0.0)


# The noise bench's own files, with an exact CR-RC pulse and a flat spectrum. 2.635 fC giving 60 mV
# is 22.77 mV/fC, and 0.4 uV/sqrt(Hz) from 100 Hz to 100 MHz is 4.0 mV rms, which at
# 60 mV per 16,447 electrons is 1096.5 e-. A factor of 2 in the charge or the gain moves both.
NOISE_CHARGE = 2.635e-15
NOISE_AMPLITUDE = 0.060
NOISE_DENSITY = 0.4e-6


def write_noise(folder, charge=NOISE_CHARGE, amplitude=NOISE_AMPLITUDE, density=NOISE_DENSITY, tau=2e-6):
    time = grid(20e-6, 5e-9, 5e-6)
    write(folder / "noise_pulse.dat", {"time": time, "v(slow)": 0.65 + cr_rc(time, 5e-6, tau, amplitude),
                                       "i(vqsense)": current_pulse(time, 5e-6, charge)})
    frequency = np.logspace(2, 8, 301)
    write(folder / "noise_spectrum.dat", {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, density)})


def noise_enc(charge=NOISE_CHARGE, amplitude=NOISE_AMPLITUDE, density=NOISE_DENSITY):
    return density * math.sqrt(1e8 - 1e2) / (amplitude / (charge / measure.ELECTRON))


def test_noise_bench_against_the_closed_form(tmp_path):
    write_noise(tmp_path)
    figures = measure.noise(str(tmp_path), VDD)
    assert noise_enc() == pytest.approx(1096.5, rel=1e-3)
    assert figures["enc_e"] == pytest.approx(noise_enc(), rel=5e-3)
    assert figures["slow_gain_mv_fc"] == pytest.approx(22.77, rel=5e-3)
    assert figures["slow_peak_us"] == pytest.approx(2.0, rel=5e-3)


@pytest.mark.parametrize("charge, amplitude, density", [
    (2 * NOISE_CHARGE, NOISE_AMPLITUDE, NOISE_DENSITY),
    (NOISE_CHARGE, 2 * NOISE_AMPLITUDE, NOISE_DENSITY),
    (NOISE_CHARGE, NOISE_AMPLITUDE, 2 * NOISE_DENSITY),
])
def test_noise_bench_follows_charge_gain_and_density(tmp_path, charge, amplitude, density):
    write_noise(tmp_path, charge, amplitude, density)
    found = measure.noise(str(tmp_path), VDD)["enc_e"]
    assert found == pytest.approx(noise_enc(charge, amplitude, density), rel=5e-3)
    assert abs(found / noise_enc() - 1) > 0.4


@pytest.mark.parametrize("name", ["noise_pulse.dat", "noise_spectrum.dat"])
def test_noise_bench_with_a_file_missing_fails(tmp_path, name):
    write_noise(tmp_path)
    os.remove(tmp_path / name)
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.noise(str(tmp_path), VDD)


def test_noise_bench_with_a_garbled_spectrum_fails(tmp_path):
    write_noise(tmp_path)
    with open(tmp_path / "noise_spectrum.dat", "a") as handle:
        handle.write("1.0e9 nan?\n")
    with pytest.raises(measure.MeasureError):
        measure.noise(str(tmp_path), VDD)


def test_noise_bench_without_a_pulse_fails(tmp_path):
    write_noise(tmp_path, amplitude=1e-6)
    with pytest.raises(measure.MeasureError, match="no pulse"):
        measure.noise(str(tmp_path), VDD)


# edges and trip points

def test_rising_edges_count_each_pulse_once_through_chatter():
    time = np.arange(0, 10, 0.01)
    values = np.zeros_like(time)
    values[(time > 2) & (time < 3)] = VDD
    values[(time > 2.995) & (time < 3.005)] = 0.8  # chatter inside the hysteresis
    values[(time > 6) & (time < 7)] = VDD
    assert measure.rising_edges(time, values, 0.3 * VDD, 0.7 * VDD) == 2
    assert measure.rising_edges(time, values, 0.3 * VDD, 0.7 * VDD, after=5) == 1


def test_trip_point_of_a_clean_comparator():
    time = np.linspace(0, 20e-6, 20001)
    threshold = 0.62 + 3000 * time
    output = np.where(threshold < 0.6573, VDD, 0.0)
    assert measure.trip_point(time, threshold, output, 0, 20e-6, VDD) == pytest.approx(0.6573, abs=1e-5)


def test_trip_point_with_noise_is_unbiased():
    rng = np.random.default_rng(7)
    time = np.linspace(0, 20e-6, 200001)
    threshold = 0.62 + 3000 * time
    output = np.where(threshold < 0.641 + rng.normal(0, 2e-3, len(time)), VDD, 0.0)
    assert measure.trip_point(time, threshold, output, 0, 20e-6, VDD) == pytest.approx(0.641, abs=2e-4)


def test_trip_point_outside_the_ramp_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(measure.MeasureError):
        measure.trip_point(time, time, np.full_like(time, VDD), 0, 1, VDD)


# benches on synthetic waveforms

def channel_waveforms(slow_gain, fast_gain, hit_pulses=1):
    time = grid(70e-6, 10e-9, 50e-6)
    charge = 2.635e-15
    columns = {"time": time}
    columns["v(slow)"] = 0.65 + cr_rc(time, 50e-6, 2e-6, slow_gain * 1e-3 * charge * 1e15)
    columns["v(fast)"] = 0.651 + cr_rc(time, 50e-6, 0.3e-6, fast_gain * 1e-3 * charge * 1e15)
    hit = np.zeros_like(time)
    hit[(time > 10e-6) & (time < 11e-6)] = VDD  # during calibration, not counted
    for k in range(hit_pulses):
        hit[(time > 50.1e-6 + k * 2e-6) & (time < 50.5e-6 + k * 2e-6)] = VDD
    columns["v(hit)"] = hit
    columns["v(done)"] = np.where(time > 35e-6, VDD, 0.0)
    for bit, level in enumerate((1, 0, 1, 1, 0)):  # code 13, inside mastrel_top
        columns[f"v(xtop.l_trim{bit})"] = np.full_like(time, level * VDD)
    columns["i(vdd)"] = np.full_like(time, -0.2e-3)
    columns["i(vqsense)"] = current_pulse(time, 50e-6, charge)
    return columns


def write_channel(folder, quiet_hits=1, noisy_hits=1):
    """The channel bench writes a quiet run and a run with noise."""
    quiet = channel_waveforms(21.5, 30.0, hit_pulses=quiet_hits)
    write(folder / "channel.dat", quiet)
    noisy = channel_waveforms(21.5, 30.0, hit_pulses=noisy_hits)
    write(folder / "channel_noisy.dat", {name: noisy[name] for name in noisy if name not in ("v(slow)", "i(vdd)")})


def test_channel_figures(tmp_path):
    write_channel(tmp_path)
    figures = measure.channel(str(tmp_path), VDD)
    assert figures["slow_gain_mv_fc"] == pytest.approx(21.5, rel=1e-2)
    assert figures["fast_gain_mv_fc"] == pytest.approx(30.0, rel=1e-2)
    assert figures["slow_peak_us"] == pytest.approx(2.0, rel=1e-2)
    assert figures["fast_peak_us"] == pytest.approx(0.3, rel=2e-2)
    assert figures["slow_baseline_v"] == pytest.approx(0.65, abs=1e-6)
    assert figures["fast_baseline_v"] == pytest.approx(0.651, abs=1e-6)
    assert figures["hits"] == 1
    assert figures["trim_code"] == 13
    assert figures["power_mw"] == pytest.approx(0.36, rel=1e-6)


@pytest.mark.parametrize("quiet_hits, noisy_hits", [(1, 2), (2, 1)])
def test_channel_counts_hits_in_the_noisy_run(tmp_path, quiet_hits, noisy_hits):
    write_channel(tmp_path, quiet_hits, noisy_hits)
    figures = measure.channel(str(tmp_path), VDD)
    assert figures["hits"] == noisy_hits
    assert figures["quiet_hits"] == quiet_hits


def test_channel_output_stuck_high_counts_no_hit(tmp_path):
    write_channel(tmp_path)
    noisy = channel_waveforms(21.5, 30.0)
    noisy["v(hit)"] = np.where(noisy["time"] > 36e-6, VDD, 0.0)
    write(tmp_path / "channel_noisy.dat", {name: noisy[name] for name in noisy if name not in ("v(slow)", "i(vdd)")})
    assert measure.channel(str(tmp_path), VDD)["hits"] == 0


def test_powerup_output_stuck_high_counts_no_hit(tmp_path):
    columns, levels = powerup_waveforms()
    columns["v(hit)"] = np.where(columns["time"] > 226e-6, VDD, 0.0)
    write(tmp_path / "powerup.dat", columns)
    write(tmp_path / "powerup_levels.dat", levels)
    write_powerup_op(tmp_path)
    assert measure.powerup(str(tmp_path), VDD)["hits"] == 0


def test_channel_without_the_noisy_run_fails(tmp_path):
    write(tmp_path / "channel.dat", channel_waveforms(21.5, 30.0))
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.channel(str(tmp_path), VDD)


STEP = 220e-6
AGAIN = 580e-6


def baseline_waveforms(shift=0.0, tail=(0.0, 0.0), pair=(0.0, 0.0), high=(0.0, 0.0)):
    """The baseline bench: at each leakage a lone deposit, a pair 20 us apart and 5.401 fC, each
    CR-RC at 2 us, with the leakage stepped at 220 us and the set again from 580 us.

    Each pair of numbers holds the low and high leakage's value: the lone pulse's tail from
    40 us on as a share of its height (a dip when positive), and the errors of the second of the
    pair and of the large deposit against the lone one's gain."""
    time = grid(795e-6, 20e-9, *[start + offset for offset in (0.0, AGAIN - 20e-6) for start in (20e-6, 100e-6, 120e-6, 200e-6)])
    charge, large, height = 2.635e-15, 5.401e-15, 0.056
    slow = 0.65 + np.where(time > STEP + 20e-6, shift, 0.0)
    current = np.zeros_like(time)
    for index, offset in enumerate((0.0, AGAIN - 20e-6)):
        start = 20e-6 + offset
        window = (time > start + 20e-6) & (time < start + 75e-6)
        slow += cr_rc(time, start, 2e-6, height) - np.where(window, tail[index] * height, 0.0)
        slow += cr_rc(time, 100e-6 + offset, 2e-6, height) + cr_rc(time, 120e-6 + offset, 2e-6, height * (1 + pair[index]))
        slow += cr_rc(time, 200e-6 + offset, 2e-6, height * large / charge * (1 + high[index]))
        current += sum(current_pulse(time, begin + offset, charge) for begin in (20e-6, 100e-6, 120e-6))
        current += current_pulse(time, 200e-6 + offset, large)
    return {
        "time": time,
        "v(slow)": slow,
        "i(vqsense)": current,
        "v(in)": np.full_like(time, 1.2),
        "v(xch.amp)": np.where(time > STEP, 1.12, 1.18),
        "v(xch.out)": np.full_like(time, 0.75),
        "v(xch.vgrf)": np.full_like(time, 1.40),
    }


@pytest.mark.parametrize("shift", [0.030, -0.030])
def test_baseline_shift_is_a_magnitude(tmp_path, shift):
    write(tmp_path / "baseline.dat", baseline_waveforms(shift=shift))
    figures = measure.baseline(str(tmp_path), VDD)
    assert figures["slow_shift_mv"] == pytest.approx(30.0, rel=1e-3)
    assert figures["rf_vds_low_mv"] == pytest.approx(20.0)
    assert figures["rf_vds_high_mv"] == pytest.approx(80.0)
    assert figures["rf_vgs_high_v"] == pytest.approx(0.28)
    assert figures["slow_peak_high_us"] == pytest.approx(2.0, rel=1e-2)


@pytest.mark.parametrize("error", [0.03, -0.03])
def test_baseline_pileup_and_linearity_are_magnitudes(tmp_path, error):
    write(tmp_path / "baseline.dat", baseline_waveforms(pair=(error, 0.0), high=(0.0, -error / 2)))
    figures = measure.baseline(str(tmp_path), VDD)
    assert figures["pileup_low_pct"] == pytest.approx(3.0, abs=0.05)
    assert figures["pileup_high_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["linearity_low_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["linearity_high_pct"] == pytest.approx(1.5, abs=0.05)
    assert figures["slow_gain_change_pct"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("low, high", [(0.02, -0.005), (-0.02, 0.005)])
def test_baseline_tail_counts_either_sign(tmp_path, low, high):
    write(tmp_path / "baseline.dat", baseline_waveforms(tail=(low, high)))
    figures = measure.baseline(str(tmp_path), VDD)
    assert figures["tail_low_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["tail_high_pct"] == pytest.approx(0.5, abs=0.05)


def test_baseline_without_a_pulse_fails(tmp_path):
    columns = baseline_waveforms()
    columns["v(slow)"] = np.where(columns["time"] > 700e-6, 0.65, columns["v(slow)"])
    write(tmp_path / "baseline.dat", columns)
    with pytest.raises(measure.MeasureError, match="no pulse"):
        measure.baseline(str(tmp_path), VDD)


def test_baseline_with_a_deposit_missing_fails(tmp_path):
    columns = baseline_waveforms()
    columns["i(vqsense)"] = np.where(columns["time"] > 600e-6, 0.0, columns["i(vqsense)"])
    write(tmp_path / "baseline.dat", columns)
    with pytest.raises(measure.MeasureError, match="where eight were expected"):
        measure.baseline(str(tmp_path), VDD)


def lagging(time, values, delay):
    """A comparator output that follows its decision after a fixed delay."""
    return np.interp(time - delay, time, values, left=values[0])


def threshold_sweep(trip, hysteresis=0.0):
    """A DC sweep of vth against a comparator that trips at trip (plus a hysteresis on the way up)."""
    threshold = np.arange(0.635, 0.665, 20e-6)
    return threshold, np.where(threshold < trip + hysteresis, VDD, 0.0)


def calib_ramp(residual_mv, fast_gain=21.0, vref=0.65, delay=100e-9, hysteresis_mv=0.5):
    """The calib bench's ramp up and down, the programmed level, then a 59.54 keV deposit at 17 us."""
    time = grid(20e-6, 5e-9, 17e-6)
    threshold = np.interp(time, [0, 1e-6, 7e-6, 13e-6, 14e-6, 14.1e-6], [0.635, 0.635, 0.665, 0.635, 0.635, 0.68])
    trip = vref + residual_mv * 1e-3
    # The output falls when vth passes trip + h rising and rises when it passes trip - h falling.
    rising = np.gradient(threshold, time) >= 0
    decided = np.where(threshold < trip + np.where(rising, 1, -1) * hysteresis_mv * 1e-3, VDD, 0.0)
    charge = 2.635e-15
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    columns["v(fast)"] = vref + 1e-3 + cr_rc(time, 17e-6, 0.3e-6, fast_gain * 1e-3 * charge * 1e15)
    columns["v(vref)"] = np.full_like(time, vref)
    columns["v(vth)"] = threshold
    columns["v(hit)"] = lagging(time, decided, delay)
    columns["i(vqsense)"] = current_pulse(time, 17e-6, charge)
    return columns


def calib_step(charge, fired, programmed=0.030, vref=0.65):
    time = grid(3e-6, 5e-9, 1e-6)
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(fast)": np.full_like(time, vref)}
    columns["v(vref)"] = np.full_like(time, vref)
    columns["v(vth)"] = np.full_like(time, vref + programmed)
    columns["v(hit)"] = np.where((time > 1.3e-6) & (time < 1.5e-6) & fired, VDD, 0.0)
    columns["i(vqsense)"] = current_pulse(time, 1e-6, charge)
    return columns


def write_calib(folder, raw_mv=2.0, residual_mv=-0.3, steps=None, code_bits=(0, 1, 1, 1, 0)):
    """Every file of a calib run: search to code 14, two DC sweeps, the ramp run, six steps, the noise."""
    time = np.arange(0, 34e-6, 10e-9)
    search = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(done)": np.where(time > 31e-6, VDD, 0.0)}
    for bit, level in enumerate(code_bits):
        search[f"v(l_trim{bit})"] = np.full_like(time, level * VDD)
    write(folder / "calib_search.dat", search)
    for name, trip_mv in (("raw", raw_mv), ("residual", residual_mv)):
        threshold, output = threshold_sweep(0.65 + trip_mv * 1e-3)
        write(folder / f"calib_dc_{name}.dat", {"v-sweep": threshold, "v(vdd)": np.full_like(threshold, VDD),
                                                 "v(vth)": threshold, "v(vref)": np.full_like(threshold, 0.65),
                                                 "v(fast)": np.full_like(threshold, 0.651), "v(disc)": output})
    write(folder / "calib_ramp.dat", calib_ramp(residual_mv))
    for index, (charge, fired) in enumerate(steps or BISECTION, 1):
        write(folder / f"calib_step{index}.dat", calib_step(charge, fired))
    (folder / "calib_noise.raw").write_text(raw_text(["v(onoise_total)"], [[1.05e-3]]))


# a bisection from 0.714 to 2.143 fC around 30 mV at 21 mV/fC, whose pulses fire from 1.50 fC
BISECTION = [(1.4286e-15, False), (1.7857e-15, True), (1.6071e-15, True),
             (1.5179e-15, True), (1.4732e-15, False), (1.4955e-15, False)]


def test_ramp_up_and_down_cancels_delay_and_hysteresis():
    columns = calib_ramp(residual_mv=-0.4, delay=200e-9, hysteresis_mv=0.8)
    keep = columns["time"] < 16e-6
    middle, up, down = measure.swept_trip_point(columns["time"][keep], columns["v(vth)"][keep], columns["v(hit)"][keep], VDD)
    # 5 mV/us for 200 ns and 0.8 mV of hysteresis move each reading 1.8 mV, in opposite directions
    assert up == pytest.approx(0.6496 + 1.8e-3, abs=0.05e-3)
    assert down == pytest.approx(0.6496 - 1.8e-3, abs=0.05e-3)
    assert middle == pytest.approx(0.6496, abs=0.02e-3)


def test_trip_point_on_a_falling_ramp():
    time = np.linspace(0, 20e-6, 20001)
    threshold = 0.68 - 3000 * time
    output = np.where(threshold < 0.6573, VDD, 0.0)
    assert measure.trip_point(time, threshold, output, 0, 20e-6, VDD) == pytest.approx(0.6573, abs=1e-5)


def test_swept_trip_point_needs_both_ramps():
    time = np.linspace(0, 20e-6, 20001)
    threshold = 0.62 + 3000 * time
    with pytest.raises(measure.MeasureError):
        measure.swept_trip_point(time, threshold, np.where(threshold < 0.65, VDD, 0.0), VDD)


def test_static_trip_point_interpolates_between_sweep_points():
    threshold = np.array([0.648, 0.649, 0.650, 0.651])
    output = np.array([VDD, VDD, 0.0, 0.0])
    assert measure.static_trip_point(threshold, output, VDD) == pytest.approx(0.6495, abs=1e-9)
    threshold, output = threshold_sweep(0.6523)
    assert measure.static_trip_point(threshold, output, VDD) == pytest.approx(0.6523, abs=20e-6)


@pytest.mark.parametrize("output", [
    [VDD, 0.0, VDD, 0.0, 0.0],  # chatter: three crossings
    [0.0, 0.0, VDD, VDD, VDD],  # rising, the wrong way
    [VDD] * 5,                  # never trips
])
def test_static_trip_point_refuses_a_sweep_without_one_clean_fall(output):
    with pytest.raises(measure.MeasureError):
        measure.static_trip_point(np.linspace(0.64, 0.66, 5), np.array(output), VDD)


def test_static_trip_point_refuses_a_falling_axis():
    with pytest.raises(measure.MeasureError):
        measure.static_trip_point(np.linspace(0.66, 0.64, 5), np.array([VDD, VDD, 0.0, 0.0, 0.0]), VDD)


@pytest.mark.parametrize("order", [range(6), reversed(range(6)), [3, 0, 5, 1, 4, 2]])
def test_fifty_percent_lies_between_the_last_miss_and_the_first_hit_in_any_order(order):
    steps = [BISECTION[index] for index in order]
    assert measure.fifty_percent(steps) == pytest.approx((1.4955e-15 + 1.5179e-15) / 2, rel=1e-9)


@pytest.mark.parametrize("steps", [
    [(1.0e-15, True), (1.2e-15, True)],                     # never missed
    [(1.0e-15, False), (1.2e-15, False)],                   # never fired
    [(1.0e-15, True), (1.2e-15, False), (1.4e-15, True)],   # a heavier deposit missed
])
def test_fifty_percent_refuses_a_bisection_without_a_bracket(steps):
    with pytest.raises(measure.MeasureError):
        measure.fifty_percent(steps)


def test_pulse_step_reads_charge_hits_and_programmed_threshold():
    charge, hits, programmed = measure.pulse_step(calib_step(1.5e-15, True), VDD)
    assert charge == pytest.approx(1.5e-15, rel=2e-2)
    assert hits == 1
    assert programmed == pytest.approx(0.030, abs=1e-9)
    assert measure.pulse_step(calib_step(1.5e-15, False), VDD)[1] == 0


def test_pulse_step_counts_a_second_hit():
    twice = calib_step(1.5e-15, True)
    twice["v(hit)"] = twice["v(hit)"] + np.where((twice["time"] > 2e-6) & (twice["time"] < 2.2e-6), VDD, 0.0)
    assert measure.pulse_step(twice, VDD)[1] == 2


def test_pulse_step_refuses_a_hit_before_the_deposit():
    early = calib_step(1.5e-15, True)
    early["v(hit)"] = np.where(early["time"] < 0.5e-6, VDD, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.pulse_step(early, VDD)


@pytest.mark.parametrize("raw_mv, residual_mv", [(2.0, -0.3), (-2.0, 0.3)])
def test_calib_figures(tmp_path, raw_mv, residual_mv):
    write_calib(tmp_path, raw_mv, residual_mv)
    figures = measure.calib(str(tmp_path), VDD)
    assert figures["fast_gain_mv_fc"] == pytest.approx(21.0, rel=1e-2)
    assert figures["raw_mv"] == pytest.approx(raw_mv, abs=0.03)
    assert figures["raw_fc"] == pytest.approx(raw_mv / 21.0, abs=2e-3)
    assert figures["residual_dc_mv"] == pytest.approx(residual_mv, abs=0.03)
    assert figures["residual_mv"] == pytest.approx(residual_mv, abs=0.03)
    assert figures["residual_fc"] == pytest.approx(residual_mv / 21.0, abs=2e-3)
    assert figures["fast_offset_mv"] == pytest.approx(1.0, abs=1e-3)
    assert figures["trim_code"] == 14
    assert figures["fast_noise_mv"] == pytest.approx(1.05, rel=1e-6)
    assert figures["noise_fc"] == pytest.approx(1.05 / 21.0, rel=1e-2)
    assert figures["programmed_fc"] == pytest.approx(30.0 / 21.0, rel=1e-2)
    assert figures["threshold_fc"] == pytest.approx(1.5067, rel=2e-2)
    assert figures["threshold_error_fc"] == pytest.approx(figures["threshold_fc"] - figures["programmed_fc"], abs=1e-12)
    assert figures["threshold_error_fc"] == pytest.approx(1.5067 - 30.0 / 21.0, abs=0.03)
    assert figures["double_hit_steps"] == 0


def test_calib_without_a_finished_search_fails(tmp_path):
    write_calib(tmp_path)
    columns = measure.read_wrdata(str(tmp_path / "calib_search.dat"))
    columns["v(done)"] = np.zeros_like(columns["time"])
    write(tmp_path / "calib_search.dat", columns)
    with pytest.raises(measure.MeasureError):
        measure.calib(str(tmp_path), VDD)


@pytest.mark.parametrize("missing", ["calib_step6.dat", "calib_dc_raw.dat", "calib_noise.raw", "calib_ramp.dat"])
def test_calib_with_a_file_missing_fails(tmp_path, missing):
    write_calib(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.calib(str(tmp_path), VDD)


def test_calib_with_a_garbled_noise_file_fails(tmp_path):
    write_calib(tmp_path)
    (tmp_path / "calib_noise.raw").write_text(raw_text(["v(onoise_total)"], [[1e-3]]).replace("1.000000e-03", "1.0e-0x"))
    with pytest.raises(measure.MeasureError):
        measure.calib(str(tmp_path), VDD)


def powerup_waveforms(first_code=13, second_code=13, drift_mv=0.1, hits=1, excursion=0.0):
    """Two calibrations, the logic reset between them, then a deposit at 290 us."""
    time = grid(310e-6, 20e-9, 290e-6)
    charge = 2.635e-15
    columns = {"time": time}
    columns["v(slow)"] = 0.65 + cr_rc(time, 290e-6, 2e-6, 22e-3 * charge * 1e15)
    columns["v(fast)"] = 0.652 + np.where(time > 230e-6, drift_mv * 1e-3, 0.0)
    columns["v(vref)"] = np.full_like(time, 0.65)
    columns["v(start)"] = np.where(((time > 200e-6) & (time < 201e-6)) | ((time > 244e-6) & (time < 245e-6)), VDD, 0.0)
    hit = np.zeros_like(time)
    hit[(time > 210e-6) & (time < 211e-6)] = VDD  # during the search, muted in the circuit but counted here
    for k in range(hits):
        hit[(time > 290.1e-6 + k * 2e-6) & (time < 290.5e-6 + k * 2e-6)] = VDD
    columns["v(hit)"] = hit
    columns["v(done)"] = np.where(((time > 225e-6) & (time < 240e-6)) | (time > 270e-6), VDD, 0.0)
    for bit in range(5):
        level = np.where(time < 240e-6, (first_code >> bit) & 1, (second_code >> bit) & 1)
        columns[f"v(xtop.l_trim{bit})"] = level * VDD
    columns["i(vdd)"] = np.full_like(time, -0.25e-3)
    columns["i(vqsense)"] = current_pulse(time, 290e-6, charge)
    levels = {"time": time, "v(vdd)": np.minimum(time / 10e-6, 1) * VDD}
    levels["v(in)"] = 0.72 * levels["v(vdd)"] + np.where((time > 1e-6) & (time < 2e-6), excursion, 0.0)
    levels["v(xtop.xch.amp)"] = 0.70 * levels["v(vdd)"]
    for name, level in (("nsink", 1.05), ("vbpf", 0.80), ("vcn", 1.27), ("vfsf", 0.65)):
        levels[f"v(xtop.xch.{name})"] = np.minimum(time / 10e-6, 1) * level
    return columns, levels


def write_powerup(folder, nsink_error=0.0, **change):
    columns, levels = powerup_waveforms(**change)
    write(folder / "powerup.dat", columns)
    write(folder / "powerup_levels.dat", levels)
    write_powerup_op(folder, nsink_error)


def write_powerup_op(folder, nsink_error=0.0):
    settled = {"v(xtop.xch.amp)": [0.70 * VDD], "v(xtop.xch.nsink)": [1.05 + nsink_error], "v(xtop.xch.vbpf)": [0.80],
               "v(xtop.xch.vcn)": [1.27], "v(xtop.xch.vfsf)": [0.65], "v(fast)": [0.6521], "v(vref)": [0.65]}
    write(folder / "powerup_op.dat", settled)


def test_powerup_figures(tmp_path):
    write_powerup(tmp_path)
    figures = measure.powerup(str(tmp_path), VDD)
    assert figures["hits"] == 1
    assert figures["slow_gain_mv_fc"] == pytest.approx(22.0, rel=1e-2)
    assert figures["slow_peak_us"] == pytest.approx(2.0, rel=1e-2)
    assert figures["code_change"] == 0
    assert figures["fast_baseline_start_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["fast_baseline_drift_mv"] == pytest.approx(0.1, abs=1e-6)
    assert figures["rail_excursion_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["bias_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["fast_baseline_error_mv"] == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("error", [0.012, -0.012])
def test_powerup_bias_error_is_a_magnitude(tmp_path, error):
    write_powerup(tmp_path, nsink_error=error)
    assert measure.powerup(str(tmp_path), VDD)["bias_error_mv"] == pytest.approx(12.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(12, 14), (14, 12)])
def test_powerup_code_change_is_a_magnitude(tmp_path, first, second):
    write_powerup(tmp_path, first_code=first, second_code=second)
    assert measure.powerup(str(tmp_path), VDD)["code_change"] == 2


@pytest.mark.parametrize("excursion", [0.7, -0.7 - 0.72 * VDD])
def test_powerup_sees_a_node_outside_either_rail(tmp_path, excursion):
    write_powerup(tmp_path, excursion=excursion)
    assert measure.powerup(str(tmp_path), VDD)["rail_excursion_v"] > 0.5


def test_powerup_counts_hits_after_the_first_calibration(tmp_path):
    write_powerup(tmp_path, hits=2)
    assert measure.powerup(str(tmp_path), VDD)["hits"] == 2


def test_powerup_counts_a_hit_during_the_second_search(tmp_path):
    columns, levels = powerup_waveforms()
    columns["v(hit)"][(columns["time"] > 250e-6) & (columns["time"] < 251e-6)] = VDD
    write(tmp_path / "powerup.dat", columns)
    write(tmp_path / "powerup_levels.dat", levels)
    write_powerup_op(tmp_path)
    assert measure.powerup(str(tmp_path), VDD)["hits"] == 2


def raw_text(names, rows):
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_budget_shares_by_block(tmp_path, monkeypatch):
    names = ["v(onoise_total)", "onoise_total.m.xch.xpre.xm1.msky130_fd_pr__pfet_01v8_lvt",
             "onoise_total.m.xch.xpre.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf",
             "onoise_total.m.xch.xpre.xrf.msky130_fd_pr__nfet_01v8_lvt",
             "onoise_total.m.xch.xslow.xtail.msky130_fd_pr__nfet_01v8",
             "onoise_total_r.xch.xslow.xr1_0.x0.rbody", "onoise_total_r.xch.xslow.xr1_0.x0.rbody_thermal",
             "onoise_total_rshot", "onoise_total_rshot_thermal"]
    (tmp_path / "noise_devices.raw").write_text(raw_text(names, [[6.0, 4.0, 1.0, 2.0, 1.0, 2.0, 2.0, 1.0, 1.0]]))
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    gain = 2.0e6
    rf_current = np.sqrt(2 * measure.ELECTRON * 0.05e-9)
    spectra = ["frequency", "inoise_spectrum", "onoise_spectrum",
               "onoise.m.xch.xpre.xrf.msky130_fd_pr__nfet_01v8_lvt",
               "onoise.m.xch.xpre.xrf.msky130_fd_pr__nfet_01v8_lvt.id"]
    rows = [[f, 1e-13, 1e-13 * gain, rf_current * gain, rf_current * gain] for f in frequency]
    (tmp_path / "noise_device_spectra.raw").write_text(raw_text(spectra, rows))
    write(tmp_path / "noise_levels.dat", {"v(in)": [1.30], "v(xch.amp)": [1.20], "v(xch.vgrf)": [1.45]})
    monkeypatch.setenv("SIGNOFF_ILEAK", "0.05n")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    figures = measure.budget(str(tmp_path), VDD)
    assert figures["share_input_pct"] == pytest.approx(100 * 16 / 26)
    assert figures["share_rf_pct"] == pytest.approx(100 * 4 / 26)
    assert figures["share_slow_shaper_pct"] == pytest.approx(100 * 5 / 26)
    assert figures["share_leakage_shot_pct"] == pytest.approx(100 * 1 / 26)
    assert figures["rf_vds_mv"] == pytest.approx(100.0)
    # a device making exactly 2 q I_D reads tanh(V_DS / 2 U_T) of 2 q (I_F + I_R)
    thermal = 1.380649e-23 * 300.15 / measure.ELECTRON
    assert figures["rf_noise_80k_over_shot"] == pytest.approx(math.tanh(0.1 / (2 * thermal)), rel=1e-3)


def test_truncated_raw_file_fails(tmp_path):
    text = raw_text(["v(onoise_total)", "onoise_total.r1"], [[1.0, 1.0]])
    (tmp_path / "cut.raw").write_text(text.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(tmp_path / "cut.raw"))


# broken input

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.channel(str(tmp_path), VDD)


@pytest.mark.parametrize("case", ["garbled.dat", "short_row.dat", "header_only.dat", "nan.dat"])
def test_garbled_output_fails(case):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, case))


def test_cli_fails_on_missing_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["measure.py", "noise"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_cli_prints_figures(tmp_path, monkeypatch, capsys):
    write_channel(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["measure.py", "channel"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert math.isclose(float(lines["hits"]), 1)


def test_ramps_ignore_a_glitch():
    time = np.linspace(0, 80e-6, 80001)
    threshold = np.interp(time, [0, 3e-6, 23e-6, 56e-6, 76e-6, 80e-6], [0.62, 0.62, 0.68, 0.62, 0.68, 0.68])
    threshold[(time > 40e-6) & (time < 40.02e-6)] += 0.01
    spans = measure.ramps(time, threshold)
    assert len(spans) == 2
    assert spans[0][0] == pytest.approx(3e-6, abs=0.2e-6)
    assert spans[1][1] == pytest.approx(76e-6, abs=0.2e-6)


def test_device_noise_leaves_out_the_total_and_sources():
    ones = np.ones(3)
    vectors = {"frequency": ones, "onoise_spectrum": 3 * ones, "inoise_spectrum": ones,
               "onoise.m.xpre.xm1": 2 * ones, "onoise.m.xpre.xm1.id": ones,
               "onoise_r.xpre.r1": ones, "onoise_r.xpre.r1_thermal": ones}
    assert sorted(measure.device_noise(vectors, "onoise")) == ["m.xpre.xm1", "r.xpre.r1"]
