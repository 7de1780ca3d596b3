# ----------------------------------------------------------------------
# test_post.py  bench figures from known waveforms
# ----------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from fritone import post


def write(folder, name, time, *columns):
    rows = [" ".join(f"{t:.9e} {c[k]:.9e}" for c in columns) for k, t in enumerate(time)]
    (folder / name).write_text("\n".join(rows) + "\n")


def step(time, at, high=1.8):
    return np.where(time >= at, high, 0.0)


def figures(capsys):
    out = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            out[name] = float(value)
    return out


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path


TIME = np.linspace(0, 300e-6, 3001)


def test_wake_latency(run, capsys):
    write(run, "wake.txt", TIME, step(TIME, 71e-6))
    post.main(["wake", "--start", "50e-6"])
    assert figures(capsys)["latency_us"] == pytest.approx(21.0, abs=0.2)


def test_wake_without_flag_is_the_rest_of_the_run(run, capsys):
    write(run, "wake.txt", TIME, np.zeros_like(TIME))
    post.main(["wake", "--start", "50e-6"])
    assert figures(capsys)["latency_us"] == pytest.approx(250.0)


def test_wake_before_the_burst_is_not_a_latency(run, capsys):
    write(run, "wake.txt", TIME, step(TIME, 20e-6))
    post.main(["wake", "--start", "50e-6"])
    assert figures(capsys)["latency_us"] == pytest.approx(250.0)


def test_reject_counts_flags_after_ready(run, capsys):
    flag = step(TIME, 100e-6) - step(TIME, 120e-6) + step(TIME, 200e-6)
    flag += step(TIME, 10e-6) - step(TIME, 20e-6)
    write(run, "wake.txt", TIME, flag, step(TIME, 40.5e-6))
    post.main(["reject", "--start", "45e-6", "--length", "200e-6"])
    result = figures(capsys)
    assert result["wakes"] == 2
    assert result["tone_after_ready_us"] == pytest.approx(200.0)


def test_reject_tone_cut_by_late_ready(run, capsys):
    write(run, "wake.txt", TIME, np.zeros_like(TIME), step(TIME, 60e-6))
    post.main(["reject", "--start", "45e-6", "--length", "200e-6"])
    assert figures(capsys)["tone_after_ready_us"] == pytest.approx(185.0, abs=0.2)


def test_reject_without_ready_fails(run):
    write(run, "wake.txt", TIME, np.zeros_like(TIME), np.zeros_like(TIME))
    with pytest.raises(SystemExit):
        post.main(["reject", "--start", "45e-6", "--length", "200e-6"])


def test_power_up_figures(run, capsys):
    write(run, "burst.txt", TIME, step(TIME, 91.1e-6))
    write(run, "quiet.txt", TIME, 1.8 - step(TIME, 1e-6))
    write(run, "ramp_fast.txt", TIME, step(TIME, 40e-6) - step(TIME, 41e-6) + step(TIME, 80e-6))
    write(run, "ramp_slow.txt", TIME, np.zeros_like(TIME))
    post.main(["power_up", "--enable", "10.1e-6"])
    result = figures(capsys)
    assert result["enable_to_valid_us"] == pytest.approx(81.0, abs=0.2)
    assert result["spurious_flags"] == 3


def test_power_up_needs_the_ramps(run):
    write(run, "burst.txt", TIME, step(TIME, 91.1e-6))
    write(run, "quiet.txt", TIME, np.zeros_like(TIME))
    write(run, "ramp_fast.txt", TIME, np.zeros_like(TIME))
    with pytest.raises(SystemExit):
        post.main(["power_up", "--enable", "10.1e-6"])


def test_power_sign_and_scale(run, capsys):
    current = np.where(TIME < 100e-6, -10e-6, -20e-6)
    write(run, "supply.txt", TIME, current)
    post.main(["power", "--figure", "power_uw", "--start", "0", "--stop", "200e-6"])
    assert figures(capsys)["power_uw"] == pytest.approx(27.0, rel=0.01)
    post.main(["power", "--figure", "idd_na", "--start", "150e-6", "--stop", "250e-6"])
    assert figures(capsys)["idd_na"] == pytest.approx(20000.0, rel=0.01)


def test_missing_file_fails(run):
    with pytest.raises(SystemExit):
        post.main(["wake", "--start", "50e-6"])


# ----------------------------------------------------------------------
# Core balance
# ----------------------------------------------------------------------

KNOWN_BIQUAD = Path(__file__).parent / "cases" / "records" / "biquad_known.txt"
BALANCE_FREQUENCY = np.array([495e3, 500e3, 505e3])


def copies_file(run, positive, negative):
    shutil.copy(KNOWN_BIQUAD, run / "biquad.txt")
    columns = [np.full(3, value) for value in (positive.real, positive.imag, negative.real, negative.imag)]
    write(run, "copies.txt", BALANCE_FREQUENCY, *columns)


@pytest.mark.parametrize("gain_p, gain_n, ratio", [(0.9, 1.0, 0.9), (1.0, 0.9, 1 / 0.9)])
def test_core_copy_ratio_both_orders(run, capsys, gain_p, gain_n, ratio):
    phase = np.exp(1j * np.radians(40.0))
    off = np.exp(1j * np.radians(3.0))
    copies_file(run, 4e-6 * gain_p * phase * off, -4e-6 * gain_n * phase)
    post.main(["core"])
    out = capsys.readouterr().out
    assert "+3.00 degrees off opposition" in out
    value = float(out.split("copy_ratio = ")[1].split()[0])
    assert value == pytest.approx(ratio, rel=1e-3)


def test_core_copies_in_phase_are_not_balanced():
    ratio, phase = post.copy_balance(BALANCE_FREQUENCY, np.full(3, 1e-6 + 0j), np.full(3, 1e-6 + 0j))
    assert ratio == pytest.approx(1.0) and abs(phase) == pytest.approx(180.0)


def test_core_needs_a_point_at_500_khz(run):
    shutil.copy(KNOWN_BIQUAD, run / "biquad.txt")
    write(run, "copies.txt", BALANCE_FREQUENCY * 1.1, *[np.ones(3)] * 4)
    with pytest.raises(SystemExit):
        post.main(["core"])


def test_core_garbled_copies_fail(run):
    shutil.copy(KNOWN_BIQUAD, run / "biquad.txt")
    (run / "copies.txt").write_text("4.95e5 1e-6 4.95e5 oops\n5e5 1e-6 5e5 2e-6\n")
    with pytest.raises(SystemExit):
        post.main(["core"])


# ----------------------------------------------------------------------
# Second harmonic
# ----------------------------------------------------------------------

def copy_current(time, rejection_db):
    carrier = 2 * np.pi * 500e3 * time
    return 40e-9 + 10e-9 * np.sin(carrier) + 10e-9 * 10 ** (-rejection_db / 20) * np.cos(2 * carrier)


@pytest.mark.parametrize("first, second", [(40.0, 30.0), (30.0, 40.0)])
def test_hd2_common_takes_the_worse_copy(run, capsys, first, second):
    time = np.linspace(0, 60e-6, 60001)
    write(run, "hd2.txt", time, copy_current(time, first), copy_current(time, second))
    post.main(["hd2", "--settle", "40e-6"])
    assert figures(capsys)["hd2_common_db"] == pytest.approx(30.0, abs=0.2)


@pytest.mark.parametrize("sign", [1, -1])
def test_hd2_of_the_difference(run, capsys, sign):
    # Opposite fundamentals of 10 nA, second harmonics of 1 nA and 1.02 nA:
    # d holds 20 nA against 0.02 nA, or 60 dB, whichever copy is larger.
    time = np.linspace(0, 30e-6, 30001)
    carrier = 2 * np.pi * 500e3 * time
    positive = 24e-9 + 10e-9 * np.sin(carrier) + 1e-9 * np.cos(2 * carrier)
    negative = 24e-9 - 10e-9 * np.sin(carrier) + (1 + sign * 0.02) * 1e-9 * np.cos(2 * carrier)
    write(run, "hd2.txt", time, positive, negative)
    post.main(["hd2", "--settle", "10e-6"])
    out = figures(capsys)
    assert out["hd2_rejection_db"] == pytest.approx(60.0, abs=0.2)
    assert out["hd2_common_db"] == pytest.approx(20.0 - 20 * np.log10(1 + max(sign, 0) * 0.02), abs=0.05)


def test_hd2_needs_both_copies(run):
    time = np.linspace(0, 60e-6, 60001)
    write(run, "hd2.txt", time, copy_current(time, 40.0))
    with pytest.raises(SystemExit):
        post.main(["hd2", "--settle", "40e-6"])


# ----------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------

SETTLED = [1.20, 0.95, 1.21, 0.96, 0.80]


def levels_file(run, name, stop, levels):
    time = np.linspace(0, stop, 101)
    write(run, name, time, *[np.full_like(time, level) for level in levels])


def test_startup_counts_each_stuck_loop(run, capsys):
    levels_file(run, "settled.txt", 151e-6, SETTLED)
    levels_file(run, "ramp_fast.txt", 51e-6, [0.30, 0.95, 1.21, 0.96, 0.80])
    levels_file(run, "ramp_slow.txt", 150e-6, [1.20, 0.95, 1.21, 0.96, 0.10])
    post.main(["startup"])
    assert figures(capsys)["stuck_loops"] == 2


def test_startup_tolerance_both_signs():
    assert post.stuck_loops(SETTLED, [1.24, 0.91, 1.21, 0.96, 0.80]) == []
    assert post.stuck_loops(SETTLED, [1.20, 0.95, 1.27, 0.96, 0.80]) == ["core_n"]
    assert post.stuck_loops(SETTLED, [1.20, 0.95, 1.21, 0.96, 0.74]) == ["servo"]


def test_startup_short_run_fails(run):
    levels_file(run, "settled.txt", 151e-6, SETTLED)
    levels_file(run, "ramp_fast.txt", 40e-6, SETTLED)
    levels_file(run, "ramp_slow.txt", 150e-6, SETTLED)
    with pytest.raises(SystemExit):
        post.main(["startup"])
