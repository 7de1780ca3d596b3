# ----------------------------------------------------------------------
# test_measure.py  known-answer tests of the bench measurements
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from fritone.measure import (MeasureError, bandpass, harmonic_rejection, mean_over, read_wrdata,
                             rising_edges, threshold)
from fritone.netlist import signature

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# ----------------------------------------------------------------------
# Band-pass
# ----------------------------------------------------------------------

def second_order(frequency, f0, q, gain=1.0):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    return np.abs(gain * s * w0 / q / (s * s + s * w0 / q + w0 * w0))


@pytest.mark.parametrize("f0, q", [(500e3, 1.45), (420e3, 1.1), (610e3, 2.0)])
def test_bandpass_known_answer(f0, q):
    frequency = np.logspace(4, 7, 301)
    result = bandpass(frequency, second_order(frequency, f0, q, gain=0.1))
    assert result["f0"] == pytest.approx(f0, rel=0.005)
    assert result["q"] == pytest.approx(q, rel=0.01)
    assert result["peak"] == pytest.approx(0.1, rel=0.005)


def test_bandpass_without_peak_fails():
    frequency = np.logspace(4, 7, 301)
    with pytest.raises(MeasureError):
        bandpass(frequency, 1 / frequency)


def test_bandpass_band_off_sweep_fails():
    frequency = np.logspace(5.6, 5.8, 41)
    with pytest.raises(MeasureError):
        bandpass(frequency, second_order(frequency, 500e3, 1.45))


# ----------------------------------------------------------------------
# Threshold
# ----------------------------------------------------------------------

def test_threshold_known_answer_both_orders():
    amplitudes = [0.0, 2e-3, 4e-3, 6e-3]
    currents = [1e-9 + 10e-6 * a for a in amplitudes]
    assert threshold(amplitudes, currents, 29e-9) == pytest.approx(2.8e-3, rel=1e-6)
    assert threshold(amplitudes[::-1], currents[::-1], 29e-9) == pytest.approx(2.8e-3, rel=1e-6)


def test_threshold_scales_with_sink():
    amplitudes = [0.0, 3e-3, 6e-3]
    currents = [10e-6 * a for a in amplitudes]
    assert threshold(amplitudes, currents, 40e-9) == pytest.approx(2 * threshold(amplitudes, currents, 20e-9))


@pytest.mark.parametrize("sink", [0.0, -29e-9, float("nan")])
def test_threshold_rejects_bad_sink(sink):
    with pytest.raises(MeasureError):
        threshold([0, 3e-3, 6e-3], [0, 30e-9, 60e-9], sink)


def test_threshold_not_reached_fails():
    with pytest.raises(MeasureError):
        threshold([0, 3e-3, 6e-3], [0, 5e-9, 10e-9], 29e-9)


# ----------------------------------------------------------------------
# Harmonics
# ----------------------------------------------------------------------

def tone(second, third=0.0, cycles=20, f=500e3, points=4000):
    time = np.linspace(0, cycles / f, points)
    w = 2 * math.pi * f
    return time, np.sin(w * time) + second * np.sin(2 * w * time + 0.3) + third * np.sin(3 * w * time)


def test_second_harmonic_known_answer():
    time, signal = tone(0.01)
    assert harmonic_rejection(time, signal, 500e3) == pytest.approx(40.0, abs=0.2)


def test_second_harmonic_sign():
    time, signal = tone(0.1)
    assert harmonic_rejection(time, signal, 500e3) == pytest.approx(20.0, abs=0.2)
    time, signal = tone(10.0)
    assert harmonic_rejection(time, signal, 500e3) == pytest.approx(-20.0, abs=0.2)


def test_third_harmonic_is_not_second():
    time, signal = tone(0.0, third=0.1)
    assert harmonic_rejection(time, signal, 500e3) > 100


def test_short_record_fails():
    time, signal = tone(0.01, cycles=2)
    with pytest.raises(MeasureError):
        harmonic_rejection(time, signal, 500e3)


# ----------------------------------------------------------------------
# Edges and averages
# ----------------------------------------------------------------------

def test_rising_edges_ignore_falling():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7.0])
    signal = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    assert rising_edges(time, signal, 0.9) == pytest.approx([1.5, 5.5])
    assert rising_edges(time, signal, 0.9, start=2.0) == pytest.approx([5.5])
    assert rising_edges(time, 1.8 - signal, 0.9) == pytest.approx([3.5])


def test_mean_over_known_answer():
    time = np.array([0, 1, 2, 4.0])
    signal = np.array([0, 2, 2, 0.0])
    assert mean_over(time, signal, 0, 2) == pytest.approx(1.5)
    assert mean_over(time, signal, 0.5, 1.5) == pytest.approx(1.75)
    with pytest.raises(MeasureError):
        mean_over(time, signal, 1, 5)


# ----------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------

def test_read_wrdata_known_file():
    x, (first, second) = read_wrdata(CASES / "wrdata_two.txt", 2)
    assert x.tolist() == [0.0, 1e-6, 2e-6]
    assert first.tolist() == [1.0, 2.0, 3.0]
    assert second.tolist() == [-1.0, -2.0, -3.0]


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "no_such_file.txt"])
def test_read_wrdata_bad_input_fails(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, 2)


# ----------------------------------------------------------------------
# Threshold bench parsing
# ----------------------------------------------------------------------

def test_threshold_bench_parse_and_figures():
    from fritone import threshold as bench
    log = (CASES / "threshold_log.txt").read_text()
    values, rectified, sink = bench.parse(log)
    assert sink == pytest.approx([24e-9] * 7)
    result = bench.figures(values, rectified, sink)
    crossing = 7 + 10 * 3.5 / 11.15
    assert result["threshold_difference_na"] == pytest.approx(crossing, rel=1e-4)
    assert result["threshold_mv"] == pytest.approx(crossing / 3.5, rel=1e-4)
    assert result["rect_transfer"] == pytest.approx(11.15 / 3.5, rel=1e-4)
    assert result["threshold_stepped_mv"] == pytest.approx(2 + 10 / 11.15, rel=1e-4)
    assert result["bandpass_gain_ua_per_v"] == pytest.approx(3.5)
    assert result["idle_rect_na"] == pytest.approx(3.0)
    assert result["idle_settled_na"] == pytest.approx(3.0)
    assert result["idle_early_na"] == pytest.approx(1.0)
    assert result["ith_na"] == pytest.approx(24.0)
    assert result["idle_over_ith"] == pytest.approx(3.0 / 24.0)
    assert result["servo_na"] == pytest.approx(3.0)
    assert result["servo_margin_low_na"] == pytest.approx(28.0)
    assert result["servo_margin_high_na"] == pytest.approx(22.0)


def test_threshold_bench_scales_with_gain():
    from fritone import threshold as bench
    log = (CASES / "threshold_log.txt").read_text().replace("gain = 3.5", "gain = 7.0")
    result = bench.figures(*bench.parse(log))
    assert result["threshold_mv"] == pytest.approx((7 + 10 * 3.5 / 11.15) / 7.0, rel=1e-4)


def test_threshold_bench_idle_takes_the_early_step_when_higher():
    from fritone import threshold as bench
    log = (CASES / "threshold_log.txt").read_text().replace("ro0 = 1.000000e-09", "ro0 = 5.000000e-09")
    result = bench.figures(*bench.parse(log))
    assert result["idle_rect_na"] == pytest.approx(5.0)
    assert result["idle_over_ith"] == pytest.approx(5.0 / 24.0)


def test_threshold_bench_servo_margins_follow_its_sign():
    from fritone import threshold as bench
    log = (CASES / "threshold_log.txt").read_text().replace("servo = 3.0", "servo = -3.0")
    result = bench.figures(*bench.parse(log))
    assert result["servo_margin_low_na"] == pytest.approx(22.0)
    assert result["servo_margin_high_na"] == pytest.approx(28.0)


@pytest.mark.parametrize("name", ["ro3 =", "ro_op =", "gain =", "d_rms4 =", "d_mean1 =", "servo_range ="])
def test_threshold_bench_missing_measure_fails(name):
    from fritone import threshold as bench
    log = (CASES / "threshold_log.txt").read_text().replace(name, name[:-2] + " failed")
    with pytest.raises(MeasureError):
        bench.parse(log)


def test_threshold_bench_shrinking_difference_fails():
    from fritone import threshold as bench
    log = (CASES / "threshold_log.txt").read_text().replace("d_rms3 = 9.949874e-09", "d_rms3 = 5.0e-09")
    with pytest.raises(MeasureError):
        bench.figures(*bench.parse(log))


def test_sine_amplitude_known_answer():
    from fritone.measure import sine_amplitude
    time = np.linspace(0, 4e-6, 4001)[:-1]
    wave = 2e-9 + 10e-9 * np.sin(2 * math.pi * 500e3 * time)
    rms = math.sqrt(float(np.mean(wave ** 2)))
    assert sine_amplitude(rms, float(np.mean(wave))) == pytest.approx(10e-9, rel=1e-3)
    assert sine_amplitude(rms, -float(np.mean(wave))) == pytest.approx(10e-9, rel=1e-3)


@pytest.mark.parametrize("rms, mean", [(1e-9, 2e-9), (float("nan"), 0.0), (-1e-9, 0.0)])
def test_sine_amplitude_rejects_bad_input(rms, mean):
    from fritone.measure import sine_amplitude
    with pytest.raises(MeasureError):
        sine_amplitude(rms, mean)


def test_slope_at_picks_the_segment():
    from fritone.threshold import slope_at
    x, y = [0.0, 1.0, 3.0], [0.0, 2.0, 3.0]
    assert slope_at(x, y, 0.5) == pytest.approx(2.0)
    assert slope_at(x, y, 2.0) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        slope_at(x, y, 4.0)


# ----------------------------------------------------------------------
# Headroom bench parsing
# ----------------------------------------------------------------------

def test_headroom_finds_nested_devices_and_ranks():
    from fritone import headroom as bench
    netlist = (CASES / "headroom_cells.spice").read_text()
    blocks = "Xa vdd 0 in out cell_a\n"
    switch = {("cell_a", signature("out", "en", "vss"))}
    found = bench.devices(netlist, blocks, triode=switch)
    assert [name for name, _, _ in found] == ["xa.xm1", "xa.xsw1", "xa.xinner.xm2", "xa.xinner.xm3"]
    assert [flag for _, _, flag in found] == [False, True, False, False]
    assert found[3][1] == "sky130_fd_pr__pfet_01v8_hvt"
    log = "\n".join([
        "q0_id = 1e-6", "q0_vds = 0.5", "q0_vdsat = 0.1",
        "q1_id = 1e-6", "q1_vds = 0.01", "q1_vdsat = 0.1",
        "q2_id = -2e-6", "q2_vds = -0.3", "q2_vdsat = -0.25",
        "q3_id = -1e-7", "q3_vds = -0.4", "q3_vdsat = -0.2",
    ])
    ranked = bench.margins(log, found)
    assert [name for _, name in ranked] == ["xa.xinner.xm2", "xa.xinner.xm3", "xa.xm1"]
    assert ranked[0][0] == pytest.approx(0.05)
    assert ranked[1][0] == pytest.approx(0.2)
    assert ranked[2][0] == pytest.approx(0.4)


def test_headroom_triode_switch_found_with_its_ends_swapped():
    from fritone import headroom as bench
    netlist = (CASES / "headroom_cells.spice").read_text().replace("XSW1 OUT EN VSS", "XSW1 VSS EN OUT")
    found = bench.devices(netlist, "Xa vdd 0 in out cell_a\n", triode={("cell_a", signature("out", "en", "vss"))})
    assert [flag for _, _, flag in found] == [False, True, False, False]


def test_headroom_missing_device_fails():
    from fritone import headroom as bench
    found = bench.devices((CASES / "headroom_cells.spice").read_text(), "Xa vdd 0 in out cell_a\n")
    with pytest.raises(MeasureError):
        bench.margins("q0_id = 1e-6\nq0_vds = 0.5\n", found)


def test_threshold_idle_above_sink_is_zero():
    amplitudes = [0.0, 2e-3, 3e-3]
    assert threshold(amplitudes, [600e-9, 10e-9, 40e-9], 29e-9) == 0.0
    assert threshold(amplitudes[::-1], [40e-9, 10e-9, 600e-9], 29e-9) == 0.0


def test_threshold_takes_first_upward_crossing():
    amplitudes = [0.0, 2e-3, 4e-3, 6e-3]
    currents = [1e-9, 39e-9, 19e-9, 59e-9]
    assert threshold(amplitudes, currents, 29e-9) == pytest.approx(2e-3 * 28 / 38)


# ----------------------------------------------------------------------
# Noise bench
# ----------------------------------------------------------------------

def test_noise_current_white_known_answer():
    from fritone.noise import noise_current
    frequency = np.logspace(3, 8, 501)
    flat = np.where(frequency < 2e6, 1e-12, 0.0)
    sigma, density, bandwidth = noise_current(frequency, flat)
    assert density == pytest.approx(1e-24)
    assert bandwidth == pytest.approx(2e6, rel=0.02)
    assert sigma == pytest.approx(1e-12 * math.sqrt(2e6), rel=0.01)


def test_noise_current_flicker_widens_equivalent_band():
    from fritone.noise import noise_current
    frequency = np.logspace(3, 8, 501)
    white = np.where(frequency < 2e6, 1e-12, 0.0)
    flicker = np.sqrt(white ** 2 + (1e-12) ** 2 * 1e5 / frequency * (frequency < 2e6))
    _, _, plain = noise_current(frequency, white)
    _, _, wider = noise_current(frequency, flicker)
    assert wider > plain


def test_noise_current_needs_the_band():
    from fritone.noise import noise_current
    frequency = np.logspace(3, 5, 101)
    with pytest.raises(MeasureError):
        noise_current(frequency, np.ones_like(frequency) * 1e-12)


def test_input_noise_over_the_gain_band():
    from fritone.noise import input_noise
    frequency = np.linspace(1e5, 1e6, 901)
    gain = np.where((frequency >= 4e5) & (frequency <= 6e5), 2e-6, 1e-7)
    noise = np.full_like(frequency, 2e-12)
    assert input_noise(frequency, noise, gain) == pytest.approx(1e-6 * math.sqrt(2e5), rel=0.01)
    assert input_noise(frequency, 2 * noise, gain) == pytest.approx(2e-6 * math.sqrt(2e5), rel=0.01)


def test_printed_takes_echoed_numbers_only():
    from fritone.channel import printed
    log = ("sink_a = -1.87e-08\n"
           "quiet               =  2.959e-09 from=  6.0e-05 to=  8.0e-05\n"
           "noisy_a = nan(ind)x\n"
           "Circuit: * run at tt, 1.8 v, 27 c\n")
    assert printed(log) == {"sink_a": -1.87e-08}


def test_headroom_finds_both_followers_and_the_lower():
    from fritone import headroom as bench
    netlist = (CASES / "headroom_core.spice").read_text()
    found = bench.devices(netlist, "Xbiquad vdd 0 tp tn bpp bpn ib fritone_biquad\n")
    names = bench.followers(netlist)
    assert names == ["xbiquad.x1", "xbiquad.x3"]
    index = {name: number for number, (name, _, _) in enumerate(found)}
    for first, second in ((0.31, 0.27), (0.27, 0.31)):
        log = f"q{index['xbiquad.x1']}_vds = {first}\nq{index['xbiquad.x3']}_vds = {second}\n"
        drop, name = bench.follower_vds(log, found, names)
        assert drop == pytest.approx(0.27)
        assert name == ("xbiquad.x3" if second < first else "xbiquad.x1")


def test_headroom_followers_missing_fails():
    from fritone import headroom as bench
    with pytest.raises(MeasureError):
        bench.followers((CASES / "headroom_cells.spice").read_text())
    netlist = (CASES / "headroom_core.spice").read_text()
    found = bench.devices(netlist, "Xbiquad vdd 0 tp tn bpp bpn ib fritone_biquad\n")
    with pytest.raises(MeasureError):
        bench.follower_vds("q1_vds = 0.3\n", found, bench.followers(netlist))

def test_input_density_known_answer():
    from fritone.noise import input_density
    frequency = np.logspace(3, 8, 501)
    noise = np.full_like(frequency, 1e-12)
    gain = np.full_like(frequency, 4e-6)
    assert input_density(frequency, noise, gain) == pytest.approx(250e-9)
    assert input_density(frequency, 2 * noise, gain) == pytest.approx(500e-9)


def test_input_density_needs_the_frequency():
    from fritone.noise import input_density
    frequency = np.logspace(3, 5, 101)
    with pytest.raises(MeasureError):
        input_density(frequency, np.ones_like(frequency), np.ones_like(frequency))


# ----------------------------------------------------------------------
# Noise-wake bench
# ----------------------------------------------------------------------

def pulses(time, edges, width=1e-6, high=1.8):
    return np.where(np.any([(time >= t) & (time < t + width) for t in edges], axis=0), high, 0.0)


def test_noise_wakes_counted_after_ready_only():
    from fritone.noise_wakes import count_wakes
    time = np.linspace(0, 400e-6, 40001)
    ready = np.where(time > 40e-6, 1.8, 0.0)
    wake = pulses(time, [20e-6, 100e-6, 250e-6])
    integrator = np.where(time < 40e-6, 0.5, 0.1 * time / 400e-6)
    wakes, covered, peak = count_wakes(time, wake, ready, integrator, 1.8)
    assert wakes == 2
    assert covered == pytest.approx(360e-6, rel=1e-3)
    assert peak == pytest.approx(0.1)


def test_noise_wakes_short_run_fails():
    from fritone.noise_wakes import count_wakes
    time = np.linspace(0, 300e-6, 30001)
    ready = np.where(time > 40e-6, 1.8, 0.0)
    with pytest.raises(MeasureError):
        count_wakes(time, np.zeros_like(time), ready, np.zeros_like(time), 1.8)


def test_noise_wakes_without_ready_fails():
    from fritone.noise_wakes import count_wakes
    time = np.linspace(0, 400e-6, 40001)
    with pytest.raises(MeasureError):
        count_wakes(time, pulses(time, [100e-6]), np.zeros_like(time), np.zeros_like(time), 1.8)


def test_noise_wakes_top_level_and_kit_cell():
    from fritone.noise_wakes import kit_cell, top_level
    text = ".include a.spice\n.subckt fritone A B\nR1 A B 1k\n.ends fritone\n.subckt other C\n.ends other\n"
    assert top_level(text) == ".subckt fritone A B\nR1 A B 1k\n.ends fritone"
    with pytest.raises(MeasureError):
        top_level(text.replace("fritone", "channel"))
    with pytest.raises(MeasureError):
        kit_cell(text, "sky130_fd_sc_hd__buf_1")


def test_rectified_rate_known_answers():
    from fritone.noise import rectified_rate
    assert rectified_rate(5.0) == pytest.approx(12.5 - math.log(2.0), rel=0.005)
    assert rectified_rate(0.5) == 0.0
    variance = 1.0 - 2.0 / math.pi
    mean = math.sqrt(2.0 / math.pi)
    assert rectified_rate(mean + 0.1) == pytest.approx(0.01 / (2.0 * variance), rel=0.1)


def test_false_wake_single_window_known_answer():
    from fritone.noise import false_wake_log10, rectified_rate
    # a bandwidth of 0.5 Hz leaves the one-second window alone, with one sample
    assert false_wake_log10(1.0, 0.5, 3.0, 1e-30) == pytest.approx(-rectified_rate(3.0) / math.log(10.0), rel=1e-6)


def test_false_wake_moves_with_noise_and_charge():
    from fritone.noise import false_wake_log10
    base = false_wake_log10(8e-9, 1.2e6, 24e-9, 0.2e-12)
    assert false_wake_log10(16e-9, 1.2e6, 24e-9, 0.2e-12) > base + 30
    assert false_wake_log10(8e-9, 1.2e6, 24e-9, 0.4e-12) < base - 30
    assert false_wake_log10(8e-9, 1.2e6, 48e-9, 0.2e-12) < base


def test_false_wake_needs_positive_inputs():
    from fritone.measure import MeasureError
    from fritone.noise import false_wake_log10
    with pytest.raises(MeasureError):
        false_wake_log10(8e-9, 1.2e6, -24e-9, 0.2e-12)
    with pytest.raises(MeasureError):
        false_wake_log10(float("nan"), 1.2e6, 24e-9, 0.2e-12)


def test_gain_band_width():
    from fritone.noise import gain_band
    frequency = np.linspace(0.0, 1e6, 101)
    gain = np.where((frequency >= 4e5) & (frequency <= 6e5), 1.0, 0.1)
    assert gain_band(frequency, gain) == pytest.approx(2e5)
    assert gain_band(frequency, 3 * gain) == pytest.approx(2e5)


def test_gain_band_needs_one_band():
    from fritone.measure import MeasureError
    from fritone.noise import gain_band
    frequency = np.linspace(0.0, 1e6, 101)
    gain = np.where((frequency == 2e5) | (frequency == 8e5), 1.0, 0.1)
    with pytest.raises(MeasureError):
        gain_band(frequency, gain)
