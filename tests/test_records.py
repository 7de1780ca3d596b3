# ----------------------------------------------------------------------
# test_records.py  datasheet records from known run folders
# ----------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from fritone import records
from fritone.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "records"


def place(folder, run, case, name):
    (folder / run).mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, folder / run / name)


# ----------------------------------------------------------------------
# Band-pass
# ----------------------------------------------------------------------

def test_bandpass_summary_of_a_known_biquad(tmp_path):
    place(tmp_path, "tt", "biquad_known.txt", "biquad.txt")
    curve, summary = records.bandpass_records(tmp_path, ["tt"], thin=1)
    corner, f0, q, peak, result = summary[0]
    assert result == "ok"
    assert float(f0) == pytest.approx(500.0, rel=0.01)
    assert float(q) == pytest.approx(1.5, rel=0.03)
    assert float(peak) == pytest.approx(1.0, rel=0.01)
    assert len(curve) == 41


def test_bandpass_phase_leads_below_the_centre(tmp_path):
    place(tmp_path, "tt", "biquad_known.txt", "biquad.txt")
    curve, _ = records.bandpass_records(tmp_path, ["tt"], thin=1)
    assert float(curve[0][3]) == pytest.approx(86.15, abs=0.2)
    assert float(curve[-1][3]) == pytest.approx(-86.15, abs=0.2)


def test_bandpass_missing_corner_is_a_failed_row(tmp_path):
    place(tmp_path, "tt", "biquad_known.txt", "biquad.txt")
    curve, summary = records.bandpass_records(tmp_path, ["tt", "ss_cold"])
    assert summary[0][-1] == "ok"
    assert summary[1][0] == "ss_cold" and summary[1][-1].startswith("failed")
    assert curve[-1][-1].startswith("failed")


def test_bandpass_garbled_file_is_a_failed_row(tmp_path):
    place(tmp_path, "tt", "record_garbled.csv", "biquad.txt")
    _, summary = records.bandpass_records(tmp_path, ["tt"])
    assert summary[0][-1].startswith("failed")


# ----------------------------------------------------------------------
# Wake latency
# ----------------------------------------------------------------------

def test_wake_latency_is_the_first_edge_after_the_start():
    latency = records.wake_latency(CASES / "wake_edge.txt", 50e-6, 250e-6, 1.8)
    assert latency == pytest.approx(21e-6, abs=0.1e-6)


def test_wake_latency_later_start_takes_the_next_edge():
    latency = records.wake_latency(CASES / "wake_edge.txt", 85e-6, 250e-6, 1.8)
    assert latency == pytest.approx(5e-6, abs=0.1e-6)


def test_no_wake_is_none():
    assert records.wake_latency(CASES / "wake_none.txt", 50e-6, 250e-6, 1.8) is None


@pytest.mark.parametrize("case", ["wake_short.txt", "wake_early.txt", "missing.txt", "record_garbled.csv"])
def test_wake_runs_that_show_nothing_fail(case):
    with pytest.raises(MeasureError):
        records.wake_latency(CASES / case, 50e-6, 250e-6, 1.8)


def test_wake_records_label_every_amplitude(tmp_path):
    place(tmp_path, "tt_amp_5m", "wake_edge.txt", "wake.txt")
    place(tmp_path, "tt_amp_3m", "wake_none.txt", "wake.txt")
    rows = records.wake_records(tmp_path, ["tt"], ["3m", "5m", "20m"], 50e-6, 250e-6, [1.8])
    assert rows[0] == ["tt", "3", "", "no wake within 200 us"]
    assert rows[1] == ["tt", "5", "21.00", "wake"]
    assert rows[2][1] == "20" and rows[2][3].startswith("failed")


def test_wake_records_take_each_corner_at_its_own_supply(tmp_path):
    place(tmp_path, "ff_hot_amp_5m", "wake_edge.txt", "wake.txt")
    place(tmp_path, "ss_cold_amp_5m", "wake_edge.txt", "wake.txt")
    rows = records.wake_records(tmp_path, ["ss_cold", "ff_hot"], ["5m"], 50e-6, 250e-6, [1.62, 1.98])
    assert rows == [["ss_cold", "5", "20.90", "wake"], ["ff_hot", "5", "21.10", "wake"]]
    with pytest.raises(MeasureError):
        records.wake_records(tmp_path, ["ss_cold", "ff_hot"], ["5m"], 50e-6, 250e-6, [1.8])


@pytest.mark.parametrize("text, value", [("3.5m", 3.5e-3), ("20u", 20e-6), ("1meg", 1e6), ("2.2", 2.2)])
def test_spice_numbers(text, value):
    assert records.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled():
    with pytest.raises(MeasureError):
        records.spice_number("5mv")


# ----------------------------------------------------------------------
# Threshold samples
# ----------------------------------------------------------------------

def test_sample_figures_keep_their_sign():
    values = records.sample_figures(CASES / "sample_log.txt", records.THRESHOLD_FIGURES)
    assert values["threshold_mv"] == pytest.approx(3.115)
    assert values["servo_na"] == pytest.approx(-17.73)


@pytest.mark.parametrize("case", ["sample_log_cut.txt", "missing.txt"])
def test_sample_figures_cut_or_missing_fail(case):
    with pytest.raises(MeasureError):
        records.sample_figures(CASES / case, records.THRESHOLD_FIGURES)


def test_threshold_records_and_exit_status(tmp_path):
    place(tmp_path, "tt_sample_1", "sample_log.txt", "command.log")
    place(tmp_path, "tt_sample_3", "sample_log_cut.txt", "command.log")
    out = tmp_path / "samples.csv"
    with pytest.raises(SystemExit) as stop:
        records.main(["--comment", "test", "threshold", str(tmp_path), "--samples", "3", "--out", str(out)])
    assert "2 failed" in str(stop.value)
    header, rows = records.read_record(out)
    assert out.read_text().startswith("# test\n")
    assert [row[-1] == "ok" for row in rows] == [True, False, False]
    assert rows[0][header.index("threshold_mv")] == "3.115"


# ----------------------------------------------------------------------
# Record files
# ----------------------------------------------------------------------

def test_record_round_trip(tmp_path):
    path = tmp_path / "record.csv"
    records.write_record(path, "made here", ["a", "b"], [["1", "x"], ["2", "y"]])
    assert records.read_record(path) == (["a", "b"], [["1", "x"], ["2", "y"]])


@pytest.mark.parametrize("case", ["record_garbled.csv", "missing.csv"])
def test_record_garbled_or_missing_fails(case):
    with pytest.raises(MeasureError):
        records.read_record(CASES / case)


# ----------------------------------------------------------------------
# Second harmonic
# ----------------------------------------------------------------------

def write_copies(path, second_positive, second_negative, periods=8, points=80):
    time = np.arange(periods * points + 1) / (points * 500e3)
    phase = 2 * np.pi * 500e3 * time
    positive = np.sin(phase) + second_positive * np.sin(2 * phase)
    negative = -np.sin(phase) + second_negative * np.sin(2 * phase)
    rows = [f"{t:.9e} {p:.9e} {t:.9e} {n:.9e}" for t, p, n in zip(time, positive, negative)]
    path.write_text("\n".join(rows) + "\n")


def test_copy_rejections_of_each_half_and_the_difference(tmp_path):
    write_copies(tmp_path / "hd2.txt", 0.1, 0.01)
    positive, negative, difference = records.copy_rejections(tmp_path / "hd2.txt", 0.0)
    assert positive == pytest.approx(20.0, abs=0.3)
    assert negative == pytest.approx(40.0, abs=0.3)
    assert difference == pytest.approx(26.9, abs=0.3)


def test_linearity_records_keep_the_halves_apart(tmp_path):
    (tmp_path / "tt_amp_10m").mkdir()
    (tmp_path / "tt_amp_5m").mkdir()
    write_copies(tmp_path / "tt_amp_10m" / "hd2.txt", 0.01, 0.1)
    write_copies(tmp_path / "tt_amp_5m" / "hd2.txt", 0.1, 0.01)
    rows = records.linearity_records(tmp_path, "tt", ["10m", "5m", "20m"], 0.0)
    assert [row[1:3] for row in rows[:2]] == [["40.0", "20.0"], ["20.0", "40.0"]]
    assert rows[2][0] == "20" and rows[2][-1].startswith("failed")


# ----------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------

def test_q_sample_records_of_known_and_missing_samples(tmp_path):
    place(tmp_path, "tt_sample_1", "biquad_known.txt", "biquad.txt")
    place(tmp_path, "tt_sample_3", "record_garbled.csv", "biquad.txt")
    rows = records.q_sample_records(tmp_path, "tt", 3)
    assert rows[0][0] == "1" and rows[0][-1] == "ok"
    assert float(rows[0][1]) == pytest.approx(500.0, rel=0.01)
    assert float(rows[0][2]) == pytest.approx(1.5, rel=0.03)
    assert rows[1][-1].startswith("failed") and rows[2][-1].startswith("failed")


def test_f0_sample_records_name_each_corner(tmp_path):
    place(tmp_path, "ss_cold_sample_2", "biquad_known.txt", "biquad.txt")
    place(tmp_path, "ff_hot_sample_1", "biquad_known.txt", "biquad.txt")
    place(tmp_path, "ff_hot_sample_2", "record_garbled.csv", "biquad.txt")
    rows = records.f0_sample_records(tmp_path, ["ss_cold", "ff_hot"], 2)
    assert [row[:2] for row in rows] == [["ss_cold", "1"], ["ss_cold", "2"], ["ff_hot", "1"], ["ff_hot", "2"]]
    assert rows[0][-1].startswith("failed") and rows[3][-1].startswith("failed")
    assert float(rows[1][2]) == pytest.approx(500.0, rel=0.01)
    assert float(rows[2][3]) == pytest.approx(1.5, rel=0.03)


def test_idle_wake_records_count_edges_from_the_start(tmp_path):
    place(tmp_path, "tt_sample_1_amp_0", "wake_none.txt", "wake.txt")
    place(tmp_path, "tt_sample_2_amp_0", "wake_edge.txt", "wake.txt")
    rows = records.idle_wake_records(tmp_path, "tt_sample_{sample}_amp_0", 3, 1e-6, 250e-6, 1.8)
    assert rows[0] == ["1", "", "no wake within 249 us"]
    assert rows[1] == ["2", "71.00", "wake"]
    assert rows[2][-1].startswith("failed")
