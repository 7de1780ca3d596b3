# ----------------------------------------------------------------------
# test_model_records.py  interferer and blocker rows from known runs
# ----------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from fritone import model_records
from fritone.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "records"


def write_flag(path, points):
    path.write_text("".join(f" {t:.9e} {v:.9e}\n" for t, v in points))


def step_at(time, stop=260e-6):
    return [(0, 0), (time - 1e-6, 0), (time + 1e-6, 1.8), (stop, 1.8)]


@pytest.fixture
def fake_runs(tmp_path, monkeypatch):
    """simulate() stands in for ngspice and hands back the waveform set for the run's name."""
    waveforms = {}

    def simulate(folder, name, text, osdi):
        run = tmp_path / name
        run.mkdir(exist_ok=True)
        (run / "run.sp").write_text(text)
        for prefix, points in waveforms.items():
            if name.startswith(prefix):
                write_flag(run / "cmp.txt", points)
                return run
        raise MeasureError(f"{name}: ngspice failed")

    monkeypatch.setattr(model_records, "simulate", simulate)
    return waveforms


def test_deck_holds_both_tones_and_a_fine_enough_step():
    text = model_records.deck("card.spice", "fritone_fit", 1.8, "case", "cmp.txt", 215e-6,
                              [(20e-3, 1.5e6, 10e-6, 200e-6), (5e-3, 500e3, 110e-6, 100e-6)])
    assert "0.3 + 0.5*(0.02*v(env1)*v(car1) + 0.005*v(env2)*v(car2))" in text
    assert "0.3 - 0.5*(0.02*v(env1)*v(car1) + 0.005*v(env2)*v(car2))" in text
    assert "sin(0 1 1.5e+06)" in text
    assert "tran 1.67e-08 0.000215" in text
    assert "N1      inp inn bp vint cmp vdd 0  fritone_fit" in text


def test_envelope_edges():
    assert model_records.envelope(10e-6, 200e-6) == "0 0 1e-05 0 1.1e-05 1 0.000209 1 0.00021 0"
    assert model_records.envelope(0, 0) == "0 0 1 0"


def test_first_flag_after_a_time():
    assert model_records.first_flag(CASES / "wake_edge.txt", 1.8, 50e-6, 250e-6) == pytest.approx(71e-6, abs=0.1e-6)
    assert model_records.first_flag(CASES / "wake_edge.txt", 1.8, 75e-6, 250e-6) == 75e-6
    assert model_records.first_flag(CASES / "wake_none.txt", 1.8, 50e-6, 250e-6) is None
    with pytest.raises(MeasureError):
        model_records.first_flag(CASES / "wake_short.txt", 1.8, 50e-6, 250e-6)


def test_interferer_rows(fake_runs, tmp_path):
    fake_runs["tone_1.5e+06_4mV"] = step_at(71e-6)
    fake_runs["tone_1.5e+05_4mV"] = [(0, 0), (260e-6, 0)]
    common = ("tt", "card", "fritone_fit", "osdi", 1.8, tmp_path)
    assert model_records.interferer_point(*common, 1.5e6, 4e-3) == ["tt", "1500", "4", "61.00", "wake"]
    assert model_records.interferer_point(*common, 150e3, 4e-3) == ["tt", "150", "4", "", "no wake"]
    failed = model_records.interferer_point(*common, 500e3, 4e-3)
    assert failed[:3] == ["tt", "500", "4"] and failed[-1].startswith("failed")


def test_blocker_rows_tell_the_tone_from_the_burst(fake_runs, tmp_path):
    fake_runs["blocker_1.5e+05_20mV_5mV"] = step_at(50e-6)
    fake_runs["blocker_1.5e+06_20mV_5mV"] = step_at(130e-6)
    fake_runs["blocker_1.5e+06_20mV_0mV"] = [(0, 0), (260e-6, 0)]
    fake_runs["blocker_1.5e+05_20mV_0mV"] = step_at(130e-6)
    common = ("ff_hot", "card", "fritone_fit", "osdi", 1.98, tmp_path)
    early = model_records.blocker_point(*common, 150e3, 20e-3, 5e-3)
    assert early[-1] == "woke on the tone alone, 40.1 us after it started"
    assert model_records.blocker_point(*common, 1.5e6, 20e-3, 5e-3)[-2:] == ["20.10", "wake"]
    assert model_records.blocker_point(*common, 1.5e6, 20e-3, 0.0)[-2:] == ["", "no wake"]
    late = model_records.blocker_point(*common, 150e3, 20e-3, 0.0)
    assert late[-2:] == ["", "woke on the tone alone, 120.1 us after it started"]


def test_missing_card_stops_the_sweep(tmp_path):
    with pytest.raises(SystemExit) as stop:
        model_records.main(["blockers", "--comment", "test", "--runs", str(tmp_path), "--card", "fit.spice",
                            "--osdi", "none.osdi", "--corners", "tt", "--vdd", "1.8",
                            "--work", str(tmp_path / "work"), "--out", str(tmp_path / "out.csv")])
    assert "missing" in str(stop.value)
    assert not (tmp_path / "out.csv").exists()


def test_failed_points_are_written_and_fail_the_target(fake_runs, tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "fit.spice").write_text(".model fritone_fit fritone_model\n")
    fake_runs["blocker_0_0mV_5mV"] = step_at(130e-6)
    out = tmp_path / "out.csv"
    with pytest.raises(SystemExit) as stop:
        model_records.main(["blockers", "--comment", "model", "--runs", str(tmp_path), "--card", "fit.spice",
                            "--osdi", "none.osdi", "--corners", "tt", "--vdd", "1.8",
                            "--work", str(tmp_path / "work"), "--out", str(out)])
    assert "4 failed" in str(stop.value)
    lines = out.read_text().splitlines()
    assert lines[0] == "# model"
    assert lines[2] == "tt,0,0,5,20.00,wake"
