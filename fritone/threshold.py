# ----------------------------------------------------------------------
# threshold.py  detection threshold of one corner or sample
# ----------------------------------------------------------------------
"""Threshold bench: one ngspice run per sample on the channel's analog path.

One mismatch draw serves an operating point (threshold current, servo output), an .ac point
(band-pass gain to the copy difference at the carrier) and a stepped-amplitude transient
(rectifier transfer). RO and ITH are held at the integrator's resting voltage and read as
currents. The idle current is the worse of the operating point and the first transient
step. After READY the half-wave mirrors charge from the class-AB rest current alone, so the
transient step still reads low, 60 us after READY at ff_hot and longer at the colder
corners. The transfer is kept as a curve of rectified mean against the peak copy
difference, because the class-AB rectifier's dead zone bends it near zero. The
stepped-amplitude threshold is printed beside the computed one as a cross-check.
"""
import os
import sys
from pathlib import Path

from fritone.channel import blocks, printed, reference_current, simulate
from fritone.measure import MeasureError, sine_amplitude, threshold
from fritone.netlist import drain_current, mosfets, summed

AMPLITUDES = [0.0, 2e-3, 3e-3, 4e-3, 6e-3, 10e-3, 15e-3]
FREQUENCY = 500e3
SETTLE = 60e-6
STEP = 25e-6
WINDOW = 16e-6
HOLD = 0.15

DECK = """Fritone threshold of one sample
.include {header}
.include {netlist}

* DC values for .op and .ac, waveforms for the transient
VDD     vdd     0  {vdd}
Ven     en      0  dc {vdd} pwl(0 0 1u 0 1.005u {vdd})
Iref    iref    0  {iref}
Vready  ready_s 0  dc {vdd} pwl(0 0 40u 0 40.005u {vdd})
Rready  ready_s ready 1k

Venv    env     0  pwl({envelope})
Vcar    carrier 0  sin(0 1 {frequency})
Bp      srcp    0  v = 0.3 + 0.5*v(env)*v(carrier)
Bn      srcn    0  v = 0.3 - 0.5*v(env)*v(carrier)
Vacp    srcp    acp  dc 0 ac 0.5
Vacn    srcn    acn  dc 0 ac 0.5 180
Rp      acp     inp  50k
Rn      acn     inn  50k

{blocks}Vbpp    bpp     bpp_core  0
Vbpn    bpn     bpn_core  0
Vro     ro      0  {hold}
Vith    ith     0  {hold}

.control
save i(vro) i(vith) i(vbpp) i(vbpn)

* threshold current and servo output
op
let ith_op = -i(vith)
let ro_op = i(vro)
let servo = {servo_out} - ({servo_in})
let servo_range = {servo_tail}
echo "ith_op = $&ith_op"
echo "ro_op = $&ro_op"
echo "servo = $&servo"
echo "servo_range = $&servo_range"

* band-pass gain at the carrier
ac lin 1 {frequency} {frequency}
let bandpass_gain = mag(i(vbpp) - i(vbpn))
echo "gain = $&bandpass_gain"

* stepped amplitudes
tran 20n {stop} 0 20n
let copy_difference = i(vbpp) - i(vbpn)
{measures}
.endc
.end
"""


def envelope():
    points = [(0.0, 0.0), (SETTLE, 0.0)]
    start = SETTLE
    for amplitude in AMPLITUDES:
        points.append((start + 1e-6, amplitude))
        points.append((start + STEP, amplitude))
        start += STEP
    return " ".join(f"{t:.4g} {v:.4g}" for t, v in points), start


def window(index):
    stop = SETTLE + (index + 1) * STEP
    return stop - WINDOW, stop


def measured(name, kind, vector, index):
    """A transient measure over the window of one amplitude step, echoed as `name = value`."""
    start, end = window(index)
    return [f"meas tran {name} {kind} {vector} from={start:.4g} to={end:.4g}", f'echo "{name} = $&{name}"']


def pair_side(text):
    """Tail current of the servo pair's half whose gate is SZ, found by gate and source."""
    found = [(name, model, 1 if source == "st" else -1) for name, drain, gate, source, model
             in mosfets(text, "fritone_rect") if gate == "sz" and "st" in (drain, source)]
    if not found:
        raise MeasureError("no MOSFET in fritone_rect has gate sz and an end on st")
    return summed("xrect", found)


def servo_probes(text):
    """Currents of the servo's output mirror, its pair's X1 side and its tail, found by terminals."""
    return {"servo_out": drain_current(text, "fritone_rect", "xrect", "x1", "sl", "vdd"),
            "servo_in": pair_side(text),
            "servo_tail": drain_current(text, "fritone_rect", "xrect", "st", "nref", "vss")}


def deck(header, netlist, vdd, temp):
    pwl, stop = envelope()
    measures = []
    for index in range(len(AMPLITUDES)):
        measures += measured(f"ro{index}", "avg", "i(vro)", index)
        measures += measured(f"ith{index}", "avg", "i(vith)", index)
    for index in range(1, len(AMPLITUDES)):
        measures += measured(f"d_mean{index}", "avg", "copy_difference", index)
        measures += measured(f"d_rms{index}", "rms", "copy_difference", index)
    return DECK.format(header=header, netlist=netlist, vdd=vdd, iref=f"{reference_current(temp):.5g}",
                       blocks=blocks(copies=("bpp_core", "bpn_core")), envelope=pwl,
                       frequency=f"{FREQUENCY:g}", hold=HOLD, stop=f"{stop:.4g}", measures="\n".join(measures),
                       **servo_probes(Path(netlist).read_text()))


def parse(log):
    """Every figure of the run, or an error naming the first one missing."""
    values = printed(log)
    names = ["ith_op", "ro_op", "servo", "servo_range", "gain"]
    names += [f"{kind}{index}" for index in range(1, len(AMPLITUDES)) for kind in ("d_mean", "d_rms")]
    names += [f"{kind}{index}" for index in range(len(AMPLITUDES)) for kind in ("ro", "ith")]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{', '.join(missing)} missing from the ngspice log")
    # Vro's current flows from its node into the source: the rectifier sources it.
    rectified = [values[f"ro{index}"] for index in range(len(AMPLITUDES))]
    sink = [-values[f"ith{index}"] for index in range(len(AMPLITUDES))]
    return values, rectified, sink


def slope_at(x, y, at):
    """Slope of the piecewise-linear y(x) on the segment that holds at."""
    for k in range(len(x) - 1):
        if x[k] <= at <= x[k + 1]:
            return (y[k + 1] - y[k]) / (x[k + 1] - x[k])
    raise MeasureError(f"{at} lies outside {x[0]} to {x[-1]}")


def figures(values, rectified, sink):
    ith = values["ith_op"]
    idle = max(values["ro_op"], rectified[0])
    gain = values["gain"]
    if not gain > 0:
        raise MeasureError(f"band-pass gain {gain} is not positive")

    # rectified mean against the peak of the copy difference, one point a step
    peaks = [0.0] + [sine_amplitude(values[f"d_rms{index}"], values[f"d_mean{index}"])
                     for index in range(1, len(AMPLITUDES))]
    if any(high <= low for low, high in zip(peaks, peaks[1:])):
        raise MeasureError(f"the copy difference does not grow with the input: {peaks}")
    difference = threshold(peaks, rectified, ith)

    servo, span = values["servo"], values["servo_range"]
    if not span > 0:
        raise MeasureError(f"servo range {span} is not positive")
    return {
        "threshold_mv": difference / gain * 1e3,
        "threshold_stepped_mv": threshold(AMPLITUDES, rectified, sum(sink) / len(sink)) * 1e3,
        "bandpass_gain_ua_per_v": gain * 1e6,
        "rect_transfer": slope_at(peaks, rectified, difference),
        "threshold_difference_na": difference * 1e9,
        "ith_na": ith * 1e9,
        "idle_rect_na": idle * 1e9,
        "idle_settled_na": values["ro_op"] * 1e9,
        "idle_early_na": rectified[0] * 1e9,
        "idle_over_ith": idle / ith,
        "servo_na": servo * 1e9,
        "servo_margin_low_na": (span + servo) * 1e9,
        "servo_margin_high_na": (span - servo) * 1e9,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    try:
        log = simulate(folder, "threshold.sp",
                       deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, temp))
        values, rectified, sink = parse(log)
        for amplitude, current in zip(AMPLITUDES, rectified):
            print(f"note: {amplitude * 1e3:g} mV gives {current * 1e9:.3g} nA rectified")
        for name, value in figures(values, rectified, sink).items():
            print(f"{name} = {value:.4g}")
    except MeasureError as error:
        sys.exit(f"threshold: {error}")


if __name__ == "__main__":
    main()
