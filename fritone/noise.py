# ----------------------------------------------------------------------
# noise.py  idle rectified current from the channel's own noise
# ----------------------------------------------------------------------
"""Idle-noise bench: an estimate, since ngspice's transient devices make no noise.

The rectifier's input node is shorted to ground for signals by a 1 F capacitor, which
leaves its operating point alone, and the current in that short is read through a CCVS. A
.noise run then gives the density of the noise current that the amplifier and its bias
deliver to the rectifier, and an .ac run gives the signal current per volt of input. A
seeded trrandom current of the same density and bandwidth drives that node in an idle
transient, and the mean rectified current with the noise is compared with the threshold
current.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

from fritone.channel import blocks, printed, reference_current, simulate
from fritone.measure import MeasureError, read_wrdata

NODE = "xrect.y"
HOLD = 0.25
QUIET = (60e-6, 80e-6)
NOISY = (90e-6, 130e-6)

# C_int at the low end of the MIM's spread, so that the trip charge is not overstated
INTEGRATOR_LOW = 0.8e-12 * 0.885

COMMON = """.include {header}
.include {netlist}

VDD     vdd     0  {vdd}
Ven     en      0  {enable}
Iref    iref    0  {iref}
Vcm     cm      0  0.3
Vd      vd      0  dc 0 ac 0
Ep      srcp    cm vd 0  0.5
En      srcn    cm vd 0 -0.5
Rp      srcp    inp  50k
Rn      srcn    inn  50k

{blocks}Vro     ro      0  {hold}
Vith    ith     0  {hold}
"""

SPECTRUM = """Fritone noise at the rectifier input
""" + COMMON + """Vready  ready   0  {vdd}
Cshort  {node}  short  1
Vshort  short   0  0
Hsense  sense   0  Vshort 1

.control
op
noise v(sense) vd dec 40 1k 100meg
setplot noise1
wrdata noise.txt onoise_spectrum
alter vd acmag = 1
ac dec 40 1k 100meg
let gain_real = real(v(sense))
let gain_imag = imag(v(sense))
wrdata gain.txt gain_real gain_imag
.endc
.end
"""

IDLE = """Fritone idle transient with injected noise
""" + COMMON + """Vready  ready_s 0  pwl(0 0 40u 0 40.005u {vdd})
Rready  ready_s ready 1k
* A unit Gaussian voltage through a transconductance of sigma, since a
* trrandom current source does not give the asked deviation.
Vnoise  unit    0  dc 0 trrandom(2 {step} {delay} 1 0)
Gnoise  0  {node}  unit 0  {sigma}

.tran 10n {stop} 0 {step}
.control
save i(vro) i(vith) v(vtrip)
run
meas tran quiet avg i(vro) from={quiet_start} to={quiet_stop}
meas tran noisy avg i(vro) from={noisy_start} to={noisy_stop}
meas tran sink avg i(vith) from={quiet_start} to={noisy_stop}
meas tran trip avg v(vtrip) from={quiet_start} to={noisy_stop}
echo "quiet_a = $&quiet"
echo "noisy_a = $&noisy"
echo "sink_a = $&sink"
echo "vtrip_v = $&trip"
.endc
.end
"""


def noise_current(frequency, current_noise, centre=500e3):
    """RMS current, in-band density and equivalent white bandwidth of a current noise spectrum.

    The transient source is white, so its bandwidth is the one that gives the whole noise
    power at the density found at the band's centre.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(current_noise, dtype=float) ** 2
    if not frequency[0] < centre < frequency[-1]:
        raise MeasureError(f"the spectrum does not reach {centre:g} Hz")
    total = float(np.trapezoid(density, frequency))
    in_band = float(np.interp(math.log(centre), np.log(frequency), density))
    if not total > 0 or not in_band > 0:
        raise MeasureError("no noise")
    return math.sqrt(total), in_band, total / in_band


def input_noise(frequency, current_noise, gain):
    """Input-referred noise over the band where the gain is within 3 dB of its peak."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(gain, dtype=float))
    band = gain >= gain.max() / math.sqrt(2)
    if band.sum() < 2:
        raise MeasureError("the gain's -3 dB band holds fewer than two points")
    density = (np.asarray(current_noise, dtype=float)[band] / gain[band]) ** 2
    return math.sqrt(float(np.trapezoid(density, frequency[band])))


def gain_band(frequency, gain):
    """Width of the band where the gain is within 3 dB of its peak, in Hz."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(gain, dtype=float))
    band = np.flatnonzero(gain >= gain.max() / math.sqrt(2))
    if band.size < 2 or band[-1] - band[0] + 1 != band.size:
        raise MeasureError("the gain has no single -3 dB band of two points or more")
    return float(frequency[band[-1]] - frequency[band[0]])


def input_density(frequency, current_noise, gain, at=500e3):
    """Noise density referred to the input at one frequency, in V per root hertz."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"the spectrum does not reach {at:g} Hz")
    logs = np.log(frequency)
    noise = float(np.interp(math.log(at), logs, np.asarray(current_noise, dtype=float)))
    transfer = float(np.interp(math.log(at), logs, np.abs(np.asarray(gain, dtype=float))))
    if not noise > 0 or not transfer > 0:
        raise MeasureError(f"no noise or no gain at {at:g} Hz")
    return noise / transfer


def rectified_rate(level, steps=400):
    """Cramer rate I(a) of the mean of |x| for x a unit Gaussian, at a level a above its mean.

    I(a) = sup over t of t a - log E exp(t |x|), with E exp(t |x|) = 2 exp(t^2 / 2) Phi(t).
    """
    mean = math.sqrt(2.0 / math.pi)
    if level <= mean:
        return 0.0
    best = 0.0
    for step in range(1, steps + 1):
        t = 2.0 * level * step / steps
        cumulant = t * t / 2.0 + math.log(2.0) + math.log(0.5 * math.erfc(-t / math.sqrt(2.0)))
        best = max(best, t * level - cumulant)
    return best


def false_wake_log10(sigma, bandwidth, ith, charge):
    """Chernoff bound on the false-wake rate, as log10 of wakes per second.

    The integrator trips when the rectified noise, averaged over a window T, exceeds
    I_th + charge / T. The noise is taken as independent Gaussian samples at twice the
    bandwidth given and rectified without a dead zone, and the bound exp(-N I(a)) on N
    samples is divided by T and maximised over T.
    """
    if not (sigma > 0 and bandwidth > 0 and ith > 0 and charge > 0):
        raise MeasureError("false-wake estimate needs positive noise, bandwidth, I_th and charge")
    worst = -math.inf
    for window in np.logspace(math.log10(0.5 / bandwidth), 0, 300):
        samples = 2.0 * bandwidth * window
        level = (ith + charge / window) / sigma
        exponent = samples * rectified_rate(level)
        worst = max(worst, -exponent / math.log(10) - math.log10(window))
    return worst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    fields = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], vdd=vdd,
                  iref=f"{reference_current(temp):.5g}", hold=HOLD, node=NODE, blocks=blocks())
    try:
        simulate(folder, "spectrum.sp", SPECTRUM.format(**fields, enable=vdd))
        frequency, (onoise,) = read_wrdata(folder / "noise.txt", 1)
        _, (gain_real, gain_imag) = read_wrdata(folder / "gain.txt", 2)
        sigma, _, bandwidth = noise_current(frequency, onoise)
        gain = np.hypot(gain_real, gain_imag)
        referred = input_noise(frequency, onoise, gain)
        density = input_density(frequency, onoise, gain)

        step = 1.0 / (2.0 * bandwidth)
        log = simulate(folder, "idle.sp", IDLE.format(
            **fields, enable=f"pwl(0 0 1u 0 1.005u {vdd})", step=f"{step:.4g}", delay=f"{QUIET[1] + 5e-6:.4g}", sigma=f"{sigma:.4g}",
            stop=f"{NOISY[1]:.4g}", quiet_start=QUIET[0], quiet_stop=QUIET[1],
            noisy_start=NOISY[0], noisy_stop=NOISY[1]))
        values = printed(log)
        missing = [name for name in ("quiet_a", "noisy_a", "sink_a", "vtrip_v") if name not in values]
        if missing:
            raise MeasureError(f"{', '.join(missing)} missing from the log")
        quiet, noisy, sink = values["quiet_a"], values["noisy_a"], values["sink_a"]
        # Samples are counted at the signal band's width, which is far narrower than the
        # noise's, so that the bound is not tightened by correlated samples.
        rate = false_wake_log10(sigma, gain_band(frequency, gain), -sink, INTEGRATOR_LOW * values["vtrip_v"])
    except MeasureError as error:
        sys.exit(f"noise: {error}")

    print(f"note: noise at the rectifier input {sigma * 1e9:.3g} nA rms over {bandwidth / 1e6:.3g} MHz, an estimate")
    print(f"rect_noise_na = {sigma * 1e9:.4g}")
    print(f"input_noise_uv = {referred * 1e6:.4g}")
    print(f"input_density_nv = {density * 1e9:.4g}")
    print(f"idle_quiet_na = {quiet * 1e9:.4g}")
    print(f"idle_noise_na = {noisy * 1e9:.4g}")
    print(f"idle_noise_over_ith = {noisy / -sink:.4g}")
    print(f"false_wake_log10_per_s = {rate:.4g}")


if __name__ == "__main__":
    main()
