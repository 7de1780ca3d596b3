# ----------------------------------------------------------------------
# test_model.py  known-answer tests of the model bench's fitting
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from fritone import model
from fritone.channel import printed
from fritone.measure import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"

HALF = {"gm1": 44e-6, "n1": 1.19, "gds1": 0.28e-6, "gm2": 0.65e-6, "n2": 1.02, "gm3": 55e-6, "k": 0.94,
        "c1": 1.16e-12, "c2": 1.12e-12, "cx": 44e-15, "gmm": 80e-9, "cgs1": 155e-15}


def admittance(p, frequency):
    """The half's admittance matrix and copy row as the fit's docstring writes them."""
    s = 2j * math.pi * frequency
    y = np.array([
        [p["gm3"] + p["n1"] * p["gm1"] + p["gds1"] + s * p["cgs1"], -p["gm1"] - s * p["cgs1"], -p["gds1"]],
        [-s * p["cgs1"], p["gm2"] + s * (p["c1"] + p["cx"] + p["cgs1"]), -p["n2"] * p["gm2"] - s * p["cx"]],
        [-(p["n1"] * p["gm1"] + p["gds1"]), p["gm1"] - (1 + p["k"]) * p["gm2"] - s * p["cx"],
         p["gmm"] + p["gds1"] + (1 + p["k"]) * p["n2"] * p["gm2"] + s * (p["c2"] + p["cx"])]])
    copy = np.array([0, p["k"] * p["gm2"], -p["k"] * p["n2"] * p["gm2"]])
    return y, copy


def probed(p, frequency):
    """What the probe deck would see: node voltages for unit injections, and the copy currents."""
    y, copy = admittance(p, frequency)
    z = np.linalg.inv(y)
    return z, copy @ z


# ----------------------------------------------------------------------
# Half fit
# ----------------------------------------------------------------------

def test_fit_half_recovers_every_parameter():
    fitted = model.fit_half(*probed(HALF, 500e3), 500e3)
    for name, value in HALF.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-15), name


def test_fit_half_holds_at_another_frequency():
    fitted = model.fit_half(*probed(HALF, 150e3), 150e3)
    assert fitted["c1"] == pytest.approx(HALF["c1"], rel=1e-6)
    assert fitted["k"] == pytest.approx(HALF["k"], rel=1e-6)


def test_fit_half_with_the_wrong_frequency_scales_capacitance():
    fitted = model.fit_half(*probed(HALF, 500e3), 250e3)
    assert fitted["c2"] == pytest.approx(2 * HALF["c2"], rel=1e-6)
    assert fitted["gm2"] == pytest.approx(HALF["gm2"], rel=1e-6)


def test_fit_half_sees_a_reversed_copy():
    z, copy = probed(HALF, 500e3)
    with pytest.raises(MeasureError):
        model.fit_half(z, -copy, 500e3)


def test_fit_half_rejects_a_garbled_matrix():
    z, copy = probed(HALF, 500e3)
    z[1, 2] = np.nan
    with pytest.raises(MeasureError):
        model.fit_half(z, copy, 500e3)
    with pytest.raises(MeasureError):
        model.fit_half(np.zeros((3, 3)), copy, 500e3)
    with pytest.raises(MeasureError):
        model.fit_half(z[:2, :2], copy, 500e3)


# ----------------------------------------------------------------------
# Pole polynomial
# ----------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [50e3, 500e3, 1.5e6, 8e6])
def test_polynomial_matches_the_network(frequency):
    y, copy = admittance(HALF, frequency)
    network = (copy @ np.linalg.inv(y))[0]
    assert model.response(HALF, frequency) == pytest.approx(network, rel=1e-9)


def test_closed_form_is_the_specification_form():
    ideal = dict(HALF, n1=1.0, n2=1.0, gds1=0.0, gmm=0.0, cx=0.0, cgs1=0.0, k=0.0, gm1=1e3 * HALF["gm3"])
    f0, q = model.closed_form(ideal)
    c1, c2, gm2, gm3 = ideal["c1"], ideal["c2"], ideal["gm2"], ideal["gm3"]
    assert f0 == pytest.approx(math.sqrt(gm2 * gm3 / (c1 * c2)) / (2 * math.pi), rel=2e-3)
    assert q == pytest.approx(math.sqrt(gm3 * c2 / (gm2 * c1)) / (1 + c2 / c1), rel=2e-3)


def test_closed_form_loses_q_to_the_copies():
    f0, q = model.closed_form(dict(HALF, k=0.0))
    f0_copies, q_copies = model.closed_form(HALF)
    assert f0_copies == pytest.approx(f0, rel=1e-3)
    assert q_copies < q


def test_closed_form_rejects_an_unstable_polynomial():
    with pytest.raises(MeasureError):
        model.closed_form(dict(HALF, gmm=-1e-3))


# ----------------------------------------------------------------------
# Amplifier, transconductor, card
# ----------------------------------------------------------------------

def amplifier(frequency, servo, band):
    s = 1j * frequency
    return (s / servo) / (1 + s / servo) / (1 + s / band)


def test_amplifier_shape_known_answer():
    frequency = np.logspace(3, 7, 401)
    d = 1e-8 * np.exp(1j * frequency / 1e6)
    servo, band = model.amplifier_shape(frequency, d, 5e5 * amplifier(frequency, 15e3, 1.2e6) * d)
    assert servo == pytest.approx(15e3, rel=0.03)
    assert band == pytest.approx(1.2e6, rel=0.02)


def test_amplifier_shape_needs_the_band_in_the_sweep():
    frequency = np.logspace(3, 5, 201)
    with pytest.raises(MeasureError):
        model.amplifier_shape(frequency, np.ones(201), amplifier(frequency, 15e3, 1.2e6))


def test_amplifier_gain_known_answer():
    gain = model.amplifier_gain(30e-9, 10e-9, band=1e9, servo=1.0)
    assert gain == pytest.approx(3 * math.pi / 2, rel=1e-6)
    slower = model.amplifier_gain(30e-9, 10e-9, band=500e3, servo=1.0)
    assert slower == pytest.approx(gain * math.sqrt(2), rel=1e-6)
    with pytest.raises(MeasureError):
        model.amplifier_gain(-30e-9, 10e-9, band=1e6, servo=10e3)


def test_transconductor_limit_both_orders():
    assert model.transconductor_limit(3.8e-6, 0.0) == pytest.approx(1.9e-6)
    with pytest.raises(MeasureError):
        model.transconductor_limit(0.0, 3.8e-6)


def test_card_lists_every_parameter():
    text = model.card({"gm2": 6.52426e-07, "k": 0.94}, "tt")
    assert ".model fritone_fit fritone_model" in text
    assert "+ gm2      = 6.52426e-07" in text
    assert "+ k        = 0.94" in text


# ----------------------------------------------------------------------
# Probe log
# ----------------------------------------------------------------------

def test_probe_log_known_answer():
    values = printed((CASES / "model_probe_tt.txt").read_text())
    fitted = model.fit_half(*model.half_matrix(values), model.PROBE_FREQUENCY)
    assert fitted["gm1"] == pytest.approx(43.73e-6, rel=1e-3)
    assert fitted["gm2"] == pytest.approx(0.6524e-6, rel=1e-3)
    assert fitted["n1"] == pytest.approx(1.188, rel=1e-3)
    assert fitted["c1"] == pytest.approx(1.157e-12, rel=1e-3)
    assert fitted["cgs1"] == pytest.approx(155.4e-15, rel=1e-3)


def test_probe_log_garbled_or_missing_fails():
    text = (CASES / "model_probe_tt.txt").read_text()
    garbled = text.replace("z_nn_re = 322812", "z_nn_re = 3228#2")
    with pytest.raises(MeasureError):
        model.half_matrix(printed(garbled))
    missing = "\n".join(line for line in text.splitlines() if not line.startswith("o_m_im"))
    with pytest.raises(MeasureError):
        model.half_matrix(printed(missing))
    with pytest.raises(MeasureError):
        model.half_matrix(printed(text.replace("z_tt_im = -11129.5", "z_tt_im = nan")))


def test_log_with_an_error_fails():
    with pytest.raises(MeasureError):
        model.checked("op\nError: no such vector v(xbiquad.np)\n", "deck")
    assert model.checked("note: all is well\n", "deck")
