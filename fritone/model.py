# ----------------------------------------------------------------------
# model.py  model parameters from the blocks, model against transistors
# ----------------------------------------------------------------------
"""Model bench: the Verilog-A model's parameters measured on the transistor blocks at one corner.

The biquad is probed in .ac at 500 kHz by a current pushed into T, n or m of half p and drawn
from the same node of half n, so that the bias line the halves share stays still. The node
voltages and the copy currents of the three runs give the differential half's admittance matrix,
from which the parameters of the pole polynomial follow without a device name. The same run gives
the transistors' band-pass response, the transconductance and the amplifier's band shape. The
threshold deck supplies I_th and the rectifier transfer, and a block deck the transconductor's
limit and the comparator's trip levels. The fitted card is written into the run folder, and the
model is then run through the same .ac and stepped-amplitude transient as the transistors.
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from fritone import threshold as threshold_bench
from fritone.channel import printed, reference_current, required, simulate
from fritone.measure import MeasureError, bandpass, read_wrdata, threshold

PROBE_FREQUENCY = 500e3
CARD = "fritone_model.spice"
MODEL_NAME = "fritone_fit"
HALVES = {"p": ("tp", "xbiquad.np", "xbiquad.mp", "vbpp"),
          "n": ("tn", "xbiquad.nn", "xbiquad.mn", "vbpn")}
NODES = ("t", "n", "m")
FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted",
                    re.IGNORECASE | re.MULTILINE)

# ----------------------------------------------------------------------
# Transistor decks
# ----------------------------------------------------------------------

BLOCKS = """Xbias   vdd 0 iref en ib_gm ib_bq ib_rect ib_cmp vtrip valid  fritone_bias
Xgm     vdd 0 inp inn tp_gm tn_gm ib_gm                  fritone_gm
Xbiquad vdd 0 tp tn bpp_core bpn_core ib_bq              fritone_biquad
Xrect   vdd 0 bpp bpn ready vint vint vint ib_rect       fritone_rect
Xcmp    vdd 0 vint vtrip cmp ib_cmp                      fritone_cmp

* transconductor and copy currents
Vtp     tp_gm   tp        0
Vtn     tn_gm   tn        0
Vbpp    bpp     bpp_core  0
Vbpn    bpn     bpn_core  0

* estimated wire loads of the channel's nets
Cw_inp  inp     0  3f
Cw_inn  inn     0  3f
Cw_tp   tp      0  4f
Cw_tn   tn      0  4f
Cw_bpp  bpp     0  4f
Cw_bpn  bpn     0  4f
Cw_vint vint    0  5f
"""

PROBE_DECK = """Fritone model parameters from the transistor blocks
.include {header}
.include {netlist}

VDD     vdd     0  {vdd}
Ven     en      0  {vdd}
Vready  ready   0  {vdd}
Iref    iref    0  {iref}
Vinp    srcp    0  dc 0.3 ac 0.5
Vinn    srcn    0  dc 0.3 ac 0.5 180
Rp      srcp    inp  50k
Rn      srcn    inn  50k

{blocks}
* probes, off until altered
{probes}
.control
op
let v_tp = v(tp)
let v_tn = v(tn)
echo "v_tp = $&v_tp"
echo "v_tn = $&v_tn"

* response from the input through 50 kOhm
ac dec 100 1k 10meg
let d = i(vbpp) - i(vbpn)
let d_re = real(d)
let d_im = imag(d)
let x1_re = real(v(xrect.x1))
let x1_im = imag(v(xrect.x1))
wrdata model_ac.txt d_re d_im x1_re x1_im

* transconductance and input admittance at the probe frequency
ac lin 1 {frequency} {frequency}
let vd = v(inp) - v(inn)
let gm_side = (i(vtp) - i(vtn))/(2*vd)
let y_in = (v(srcp) - v(inp))/50k/v(inp)
{complex_gm}
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0

{runs}
.endc
.end
"""

BLOCK_DECK = """Fritone transconductor limit and comparator trip levels
.include {header}
.include {netlist}

VDD     vdd     0  {vdd}
Ven     en      0  {vdd}
Iref    iref    0  {iref}

* T held at its operating point, input swept differentially about 0.3 V
Vdiff   diff    0  0
Binp    inp     0  v = 0.3 + 0.5*v(diff)
Binn    inn     0  v = 0.3 - 0.5*v(diff)
Vtp     tp      0  {v_tp}
Vtn     tn      0  {v_tn}

* slow triangle on the comparator input
Vint    vint    0  pwl(0 {low} 5u {low} 45u {high} 85u {low})

Xbias   vdd 0 iref en ib_gm ib_bq ib_rect ib_cmp vtrip valid  fritone_bias
Xgm     vdd 0 inp inn tp tn ib_gm                        fritone_gm
Xcmp    vdd 0 vint vtrip cmp ib_cmp                      fritone_cmp
Cw_cmp  cmp     0  4f

.control
dc vdiff -0.6 0.6 0.01
let side = i(vtp)
let i_high = maximum(side)
let i_low = minimum(side)
echo "gm_high = $&i_high"
echo "gm_low = $&i_low"

tran 20n 85u
let half = {vdd}/2
meas tran trip_rise find v(vint) when v(cmp)=half rise=1
meas tran trip_fall find v(vint) when v(cmp)=half fall=1
echo "trip_rise = $&trip_rise"
echo "trip_fall = $&trip_fall"
.endc
.end
"""

# ----------------------------------------------------------------------
# Model deck
# ----------------------------------------------------------------------

MODEL_DECK = """Fritone model against the transistors
.include {card}

VDD     vdd     0  {vdd}
Venv    env     0  pwl({envelope})
Vcar    carrier 0  sin(0 1 {frequency})
Bp      srcp    0  v = 0.3 + 0.5*v(env)*v(carrier)
Bn      srcn    0  v = 0.3 - 0.5*v(env)*v(carrier)
Vacp    acp     srcp  dc 0 ac 0.5
Vacn    acn     srcn  dc 0 ac 0.5 180
Rp      acp     inp  50k
Rn      acn     inn  50k

* d is read at bp; the integrator is held where the threshold deck holds it
N1      inp inn bp vint cmp vdd 0  {model}
Vbp     0       bp    0
Vhold   vint    0     {hold}

.control
ac dec 100 1k 10meg
let d_re = real(i(vbp))
let d_im = imag(i(vbp))
wrdata model_fit_ac.txt d_re d_im

tran 20n {stop} 0 20n
{measures}
.endc
.end
"""


def probe_lines():
    """One pair of sources a node, into half p and out of half n, so that the probe is differential."""
    lines = []
    for name, (node_p, node_n) in zip(NODES, zip(HALVES["p"][:3], HALVES["n"][:3])):
        lines.append(f"Iprobe_{name}p  0  {node_p}  dc 0 ac 0")
        lines.append(f"Iprobe_{name}n  {node_n}  0  dc 0 ac 0")
    lines.append("Iprobe_int  0  vint  dc 0 ac 0")
    return "\n".join(lines)


def echo_complex(name, expression):
    """Control lines that print the real and imaginary parts of an .ac expression."""
    return [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})",
            f'echo "{name}_re = $&{name}_re"', f'echo "{name}_im = $&{name}_im"']


def probe_runs():
    lines = []
    for injected in NODES:
        sources = [f"@iprobe_{injected}p[acmag]", f"@iprobe_{injected}n[acmag]"]
        lines += [f"alter {source} = 1" for source in sources]
        lines.append(f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}")
        for name, node_p, node_n in zip(NODES, HALVES["p"][:3], HALVES["n"][:3]):
            lines += echo_complex(f"z_{name}{injected}", f"(v({node_p}) - v({node_n}))/2")
        lines += echo_complex(f"o_{injected}", f"(i({HALVES['p'][3]}) - i({HALVES['n'][3]}))/2")
        lines += [f"alter {source} = 0" for source in sources]
        lines.append("")
    lines += ["alter @iprobe_int[acmag] = 1", f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}"]
    lines += echo_complex("z_int", "v(vint)")
    return "\n".join(lines)


def probe_deck(header, netlist, vdd, temp):
    return PROBE_DECK.format(header=header, netlist=netlist, vdd=vdd, iref=f"{reference_current(temp):.5g}",
                             blocks=BLOCKS, probes=probe_lines(), frequency=f"{PROBE_FREQUENCY:g}",
                             complex_gm="\n".join(echo_complex("gm_side", "gm_side") + echo_complex("y_in", "y_in")),
                             runs=probe_runs())


def block_deck(header, netlist, vdd, temp, v_tp, v_tn):
    return BLOCK_DECK.format(header=header, netlist=netlist, vdd=vdd, iref=f"{reference_current(temp):.5g}",
                             v_tp=f"{v_tp:.6g}", v_tn=f"{v_tn:.6g}", low=0.15, high=0.45)


def model_deck(vdd):
    pwl, stop = threshold_bench.envelope()
    measures = []
    for index in range(len(threshold_bench.AMPLITUDES)):
        measures += threshold_bench.measured(f"hold{index}", "avg", "i(vhold)", index)
    return MODEL_DECK.format(card=CARD, vdd=vdd, envelope=pwl, frequency=f"{threshold_bench.FREQUENCY:g}",
                             model=MODEL_NAME, hold=threshold_bench.HOLD, stop=f"{stop:.4g}",
                             measures="\n".join(measures))


# ----------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------

def checked(log, name):
    """The log, unless ngspice reported an error in it."""
    found = FAILED.search(log)
    if found:
        raise MeasureError(f"{name}: ngspice reported '{found.group(0).strip()}'")
    return log


def complex_value(values, name):
    real, imaginary = required(values, [f"{name}_re", f"{name}_im"])
    return complex(real, imaginary)


def half_matrix(values):
    """Differential node voltages (rows T, n, m) for a unit current injected at each node (columns), and
    the copy current, all per half."""
    z = np.array([[complex_value(values, f"z_{row}{column}") for column in NODES] for row in NODES])
    copy = np.array([complex_value(values, f"o_{column}") for column in NODES])
    return z, copy


# ----------------------------------------------------------------------
# Fitting
# ----------------------------------------------------------------------

def fit_half(z, copy, frequency):
    """Parameters of one biquad half from its probed impedance matrix and copy currents.

    With T, n and m as nodes 0, 1 and 2 the admittance matrix of the half is
      row T:  gm3 + n1 gm1 + gds1 + s Cgs1,  -gm1 - s Cgs1,                    -gds1
      row n:  -s Cgs1,                       gm2 + s (C1 + Cx + Cgs1),         -n2 gm2 - s Cx
      row m:  -(n1 gm1 + gds1),              gm1 - (1+k) gm2 - s Cx,           gmm + gds1 + (1+k) n2 gm2 + s (C2 + Cx)
    and the copy current is k gm2 (v_n - n2 v_m). Capacitance from m to T is counted with that of
    m to VSS, because T is held low by M3.
    """
    z = np.asarray(z, dtype=complex)
    if z.shape != (3, 3) or not np.all(np.isfinite(z)):
        raise MeasureError("the probed impedance matrix is not a finite 3 by 3 matrix")
    if abs(np.linalg.det(z)) == 0:
        raise MeasureError("the probed impedance matrix is singular")
    omega = 2 * math.pi * frequency
    y = np.linalg.inv(z)
    out = np.asarray(copy, dtype=complex) @ y
    t, n, m = 0, 1, 2

    gm1 = -y[t, n].real
    gds1 = -y[t, m].real
    if not gm1 > 0:
        raise MeasureError(f"follower transconductance {gm1} is not positive")
    n1 = (-y[m, t].real - gds1) / gm1
    gm3 = y[t].sum().real - (n1 - 1) * gm1
    gm2 = y[n, n].real
    if not gm2 > 0:
        raise MeasureError(f"M2 conductance {gm2} is not positive")
    n2 = -y[n, m].real / gm2
    k = out[n].real / gm2
    parameters = {
        "gm1": gm1, "n1": n1, "gds1": gds1, "gm2": gm2, "n2": n2, "gm3": gm3, "k": k,
        "c1": y[n].sum().imag / omega,
        "c2": (y[m, m] + y[m, n]).imag / omega,
        "cx": -y[n, m].imag / omega,
        "gmm": y[m].sum().real + (n1 - 1) * gm1 - (1 + k) * (n2 - 1) * gm2,
        "cgs1": -y[n, t].imag / omega,
    }
    for name in ("gm3", "n1", "n2", "k", "c1", "c2", "cgs1"):
        if not parameters[name] > 0:
            raise MeasureError(f"{name} = {parameters[name]} is not positive")
    return parameters


def polynomial(p):
    """a0 to a3 of a half's poles and b1, b2 of its copy current, as the model computes them."""
    gm1, n1, gds1, gm2, n2, gm3, k = (p[name] for name in ("gm1", "n1", "gds1", "gm2", "n2", "gm3", "k"))
    c1, c2, cx, gmm, cgs1 = (p[name] for name in ("c1", "c2", "cx", "gmm", "cgs1"))
    gt = n1 * gm1 + gm3 + gds1
    beta = (n1 * gm1 + gds1) / gt
    g3e = gm3 * (gm1 + gds1 / n2) / gt
    a0 = g3e + gmm / n2
    a1 = (c1 * (1 + k) + c2 / n2
          + (c1 * (gmm + gds1 * gm3 / gt) + cx * (gmm + gm3 * (gm1 + gds1) / gt)) / (n2 * gm2)
          + cx * k * (1 - 1 / n2))
    a2 = (c1 * c2 + cx * (c1 + c2)) / (n2 * gm2)

    # M1's gate-source capacitance from n to T
    a1 += cgs1 * (gds1 * gmm + k * gds1 * gm2 * (n2 - 1) + gds1 * gm3 + gmm * ((n1 - 1) * gm1 + gm2 + gm3)
                  + k * n2 * gm2 * (n1 - 1) * gm1 + (1 + k) * n2 * gm2 * gm3) / (n2 * gm2 * gt)
    a2 += cgs1 * (c1 * (gds1 + gmm + (1 + k) * n2 * gm2) + c2 * (gds1 + (n1 - 1) * gm1 + gm2 + gm3)
                  + cx * (gmm + k * (n2 - 1) * gm2 + gm3)) / (n2 * gm2 * gt)
    a3 = cgs1 * (c1 * c2 + cx * (c1 + c2)) / (n2 * gm2 * gt)
    b1 = k * beta * (c1 + cx * (1 - 1 / n2)) + k * cgs1 * (n2 * (n1 - 1) * gm1 + gds1 * (n2 - 1) - gmm) / (n2 * gt)
    b2 = k * cgs1 * (c2 - cx * (n2 - 1)) / (n2 * gt)
    return a0, a1, a2, a3, b1, b2


def response(p, frequency):
    """Copy current over the current into T at a frequency."""
    a0, a1, a2, a3, b1, b2 = polynomial(p)
    s = 2j * math.pi * frequency
    return (-b1 * s + b2 * s * s) / (a0 + a1 * s + a2 * s * s + a3 * s ** 3)


def closed_form(p):
    """Centre frequency and Q of the quadratic part of the pole polynomial."""
    a0, a1, a2 = polynomial(p)[:3]
    if not (a0 > 0 and a1 > 0 and a2 > 0):
        raise MeasureError(f"pole polynomial {a0}, {a1}, {a2} is not that of a stable band-pass")
    return math.sqrt(a0 / a2) / (2 * math.pi), math.sqrt(a0 * a2) / a1


def amplifier_shape(frequency, d, x1, split=150e3, top=5e6):
    """Servo corner and band limit of the amplifier from the response of its input node X1 to d.

    Between split and top the response is fitted with a single pole, which gives the band limit
    and the mid-band level. The servo loop peaks near its corner, so its corner is taken where the
    response first rises through the mid-band level less 3 dB, from the low end of the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    d = np.asarray(d, dtype=complex)
    if np.any(np.abs(d) == 0):
        raise MeasureError("the copy difference vanishes in the sweep")
    ratio = np.abs(np.asarray(x1, dtype=complex) / d)
    upper = (frequency >= split) & (frequency <= top)
    if upper.sum() < 5 or frequency[0] >= split:
        raise MeasureError("the sweep does not cover the amplifier's band")

    def misfit(band):
        shape = -0.5 * np.log1p((frequency[upper] / band) ** 2)
        residual = np.log(ratio[upper]) - shape
        level = residual.mean()
        return float(((residual - level) ** 2).sum()), math.exp(level)

    grid = np.logspace(math.log10(split), math.log10(4 * top), 401)
    best = int(np.argmin([misfit(band)[0] for band in grid]))
    if best in (0, len(grid) - 1):
        raise MeasureError("the band limit lies outside the fitted range")
    fine = np.logspace(math.log10(grid[best - 1]), math.log10(grid[best + 1]), 201)
    band = float(fine[int(np.argmin([misfit(value)[0] for value in fine]))])
    level = misfit(band)[1]

    edge = level / math.sqrt(2)
    for index in range(len(frequency) - 1):
        if frequency[index + 1] > split:
            break
        if ratio[index] < edge <= ratio[index + 1]:
            fraction = (math.log(edge) - math.log(ratio[index])) / (math.log(ratio[index + 1]) - math.log(ratio[index]))
            servo = math.exp(math.log(frequency[index]) + fraction * math.log(frequency[index + 1] / frequency[index]))
            return servo, band
    raise MeasureError("the servo corner lies outside the sweep")


def amplifier_gain(ith, difference, band, servo, frequency=threshold_bench.FREQUENCY):
    """Gain from d to the rectifier that makes the model's mean rectified current reach I_th at the
    transistors' peak copy difference: mean |y| is 2/pi of its peak."""
    if not (ith > 0 and difference > 0):
        raise MeasureError(f"threshold current {ith} and copy difference {difference} must be positive")
    low_pass = 1 / math.sqrt(1 + (frequency / band) ** 2)
    high_pass = (frequency / servo) / math.sqrt(1 + (frequency / servo) ** 2)
    return ith / difference * math.pi / 2 / (low_pass * high_pass)


def transconductor_limit(high, low):
    """Half the span of one side's output current over the differential sweep."""
    if not high > low:
        raise MeasureError(f"transconductor output {low} to {high} does not span")
    return (high - low) / 2


def card(parameters, corner):
    """A .model card of the fitted parameters, one to a line."""
    lines = [f"* fritone_model parameters at {corner}, measured on the transistor blocks",
             f".model {MODEL_NAME} fritone_model"]
    lines += [f"+ {name:<8} = {value:.6g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def run(folder, header, netlist, vdd, temp, corner):
    log = checked(simulate(folder, "model_probe.sp", probe_deck(header, netlist, vdd, temp)), "model_probe.sp")
    values = printed(log)
    v_tp, v_tn = required(values, ["v_tp", "v_tn"])
    biquad = fit_half(*half_matrix(values), PROBE_FREQUENCY)
    gm_side = complex_value(values, "gm_side")
    cin = complex_value(values, "y_in").imag / (2 * math.pi * PROBE_FREQUENCY)
    cint = (1 / complex_value(values, "z_int")).imag / (2 * math.pi * PROBE_FREQUENCY)

    frequency, (d_re, d_im, x1_re, x1_im) = read_wrdata(folder / "model_ac.txt", 4)
    d = d_re + 1j * d_im
    transistors = bandpass(frequency, np.abs(d))
    servo, band = amplifier_shape(frequency, d, x1_re + 1j * x1_im)

    log = checked(simulate(folder, "threshold.sp", threshold_bench.deck(header, netlist, vdd, temp)), "threshold.sp")
    threshold_figures = threshold_bench.figures(*threshold_bench.parse(log))
    ith = threshold_figures["ith_na"] * 1e-9
    difference = threshold_figures["threshold_difference_na"] * 1e-9

    log = checked(simulate(folder, "model_blocks.sp", block_deck(header, netlist, vdd, temp, v_tp, v_tn)),
                  "model_blocks.sp")
    high, low, rise, fall = required(printed(log), ["gm_high", "gm_low", "trip_rise", "trip_fall"])

    parameters = {"gmi": abs(gm_side), "ilim": transconductor_limit(high, low), "cin": cin}
    parameters.update(biquad)
    parameters.update({"gain": amplifier_gain(ith, difference, band, servo), "fband": band, "fservo": servo,
                       "rect": 1.0, "ith": ith, "cint": cint, "vtrip": rise, "vhyst": rise - fall})
    for name in ("cin", "cint", "vtrip", "vhyst"):
        if not parameters[name] > 0:
            raise MeasureError(f"{name} = {parameters[name]} is not positive")
    (folder / CARD).write_text(card(parameters, corner))

    log = checked(simulate(folder, "model_fit.sp", model_deck(vdd)), "model_fit.sp")
    frequency, (m_re, m_im) = read_wrdata(folder / "model_fit_ac.txt", 2)
    model = bandpass(frequency, np.abs(m_re + 1j * m_im))
    held = required(printed(log), [f"hold{index}" for index in range(len(threshold_bench.AMPLITUDES))])
    model_threshold = threshold(threshold_bench.AMPLITUDES, [current - held[0] for current in held], -held[0])

    rectifier = ith / difference
    return parameters, rectifier, transistors, model, threshold_figures["threshold_mv"], model_threshold * 1e3


def figures(parameters, rectifier, transistors, model, threshold_transistors_mv, threshold_model_mv):
    closed_f0, closed_q = closed_form(parameters)
    return {
        "f0_error_pct": abs(model["f0"] / transistors["f0"] - 1) * 100,
        "f0_model_khz": model["f0"] / 1e3,
        "f0_transistors_khz": transistors["f0"] / 1e3,
        "f0_closed_khz": closed_f0 / 1e3,
        "q_model": model["q"],
        "q_transistors": transistors["q"],
        "q_closed": closed_q,
        "threshold_model_mv": threshold_model_mv,
        "threshold_transistors_mv": threshold_transistors_mv,
        "gmi_us": parameters["gmi"] * 1e6,
        "ilim_ua": parameters["ilim"] * 1e6,
        "cin_ff": parameters["cin"] * 1e15,
        "gm1_us": parameters["gm1"] * 1e6,
        "gm2_us": parameters["gm2"] * 1e6,
        "gm3_us": parameters["gm3"] * 1e6,
        "n1": parameters["n1"],
        "n2": parameters["n2"],
        "k": parameters["k"],
        "c1_pf": parameters["c1"] * 1e12,
        "c2_pf": parameters["c2"] * 1e12,
        "cx_ff": parameters["cx"] * 1e15,
        "cgs1_ff": parameters["cgs1"] * 1e15,
        "gmm_pct_of_gm2": parameters["gmm"] / parameters["gm2"] * 100,
        "gds1_pct_of_gm2": parameters["gds1"] / parameters["gm2"] * 100,
        "rect_transfer": rectifier,
        "amplifier_gain": parameters["gain"],
        "band_limit_mhz": parameters["fband"] / 1e6,
        "servo_corner_khz": parameters["fservo"] / 1e3,
        "ith_na": parameters["ith"] * 1e9,
        "cint_pf": parameters["cint"] * 1e12,
        "vtrip_mv": parameters["vtrip"] * 1e3,
        "vhyst_mv": parameters["vhyst"] * 1e3,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = f"{os.environ.get('SIGNOFF_CORNER', 'the corner')} ({vdd:g} V, {temp:g} C)"
    try:
        results = run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, temp, corner)
        print(f"note: fitted model card in {folder / CARD}")
        for name, value in figures(*results).items():
            print(f"{name} = {value:.4g}")
    except MeasureError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
