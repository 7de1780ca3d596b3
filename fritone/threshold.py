# ----------------------------------------------------------------------
# threshold.py  detection threshold of one corner or sample
# ----------------------------------------------------------------------
"""Threshold bench: one ngspice run per sample on the channel's analog path.

The rectifier output (RO) and the threshold sink (ITH) are held at the integrator's
resting voltage and read as currents while the input steps through a few in-band
amplitudes. The detection threshold is the amplitude at which the mean rectified
current equals the threshold current.
"""
import os
import sys
from pathlib import Path

from fritone.channel import blocks, printed, reference_current, simulate
from fritone.measure import MeasureError, threshold

AMPLITUDES = [0.0, 2e-3, 3e-3, 4e-3, 6e-3]
FREQUENCY = 500e3
SETTLE = 60e-6
STEP = 25e-6
WINDOW = 15e-6
HOLD = 0.15

DECK = """Fritone threshold of one sample
.include {header}
.include {netlist}

VDD     vdd     0  {vdd}
Ven     en      0  pwl(0 0 1u 0 1.005u {vdd})
Iref    iref    0  {iref}
Vready  ready_s 0  pwl(0 0 40u 0 40.005u {vdd})
Rready  ready_s ready 1k
Venv    env     0  pwl({envelope})
Vcar    carrier 0  sin(0 1 {frequency})
Bp      srcp    0  v = 0.3 + 0.5*v(env)*v(carrier)
Bn      srcn    0  v = 0.3 - 0.5*v(env)*v(carrier)
Rp      srcp    inp  50k
Rn      srcn    inn  50k

{blocks}Vro     ro      0  {hold}
Vith    ith     0  {hold}

.tran 20n {stop} 0 20n
.control
save i(vro) i(vith)
run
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


def deck(header, netlist, vdd, temp):
    pwl, stop = envelope()
    measures = []
    for index in range(len(AMPLITUDES)):
        start, end = window(index)
        measures.append(f"meas tran ro{index} avg i(vro) from={start:.4g} to={end:.4g}")
        measures.append(f"meas tran ith{index} avg i(vith) from={start:.4g} to={end:.4g}")
        measures.append(f'echo "ro{index} = $&ro{index}"')
        measures.append(f'echo "ith{index} = $&ith{index}"')
    return DECK.format(header=header, netlist=netlist, vdd=vdd, iref=f"{reference_current(temp):.5g}",
                       blocks=blocks(), envelope=pwl,
                       frequency=f"{FREQUENCY:g}", hold=HOLD, stop=f"{stop:.4g}", measures="\n".join(measures))


def parse(log):
    values = printed(log)
    rectified, sink = [], []
    for index in range(len(AMPLITUDES)):
        if f"ro{index}" not in values or f"ith{index}" not in values:
            raise MeasureError(f"measure {index} missing from the ngspice log")
        # Vro's current flows from its node into the source: the rectifier sources it.
        rectified.append(values[f"ro{index}"])
        sink.append(-values[f"ith{index}"])
    return rectified, sink


def figures(rectified, sink):
    current = sum(sink) / len(sink)
    return {
        "threshold_mv": threshold(AMPLITUDES, rectified, current) * 1e3,
        "idle_rect_na": rectified[0] * 1e9,
        "ith_na": current * 1e9,
        "idle_over_ith": rectified[0] / current,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    try:
        log = simulate(folder, "threshold.sp",
                       deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, temp))
        rectified, sink = parse(log)
        for amplitude, current in zip(AMPLITUDES, rectified):
            print(f"note: {amplitude * 1e3:g} mV gives {current * 1e9:.3g} nA rectified")
        for name, value in figures(rectified, sink).items():
            print(f"{name} = {value:.4g}")
    except MeasureError as error:
        sys.exit(f"threshold: {error}")


if __name__ == "__main__":
    main()
