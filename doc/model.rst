Fritone behavioural model
=========================

1 Design
--------

The module fritone_model in models/fritone.va is the wake-up channel in
continuous time, for runs too long for the transistors (interferer sweeps,
blocker cases, long linearity records). OpenVAF compiles it into
build/models/fritone.osdi, which every simulation of signoff/fritone.toml
loads. The model has no ready input: it behaves as the channel does after
ready has risen, with the integrator free and the servo in its slow mode.

Each half of the biquad is the pole polynomial of the architecture, Section 3,
driven by a tanh-limited transconductor. Besides Cx and the conductance at m,
the polynomial carries M1's gate-source capacitance from n to T, which is
155 fF at tt and lowers the band-pass gain by some 7%. It adds a third pole
near 100 MHz and a second-order term to the copy current's numerator. The copy difference passes a
first-order servo high-pass and a first-order band limit with the amplifier's
gain, a smooth absolute value, and an integrator on C_int against I_th that is
clamped smoothly at VSS. The comparator's hysteresis is a continuous state
that moves between 0 and 1.

2 Ports
-------

The ports are listed in order below.

=====  =========  ================================================================
Port   Direction  Description
=====  =========  ================================================================
inp    input      Positive input, drive through 50 kOhm as the channel
inn    input      Negative input
bp     output     Copy difference d, sunk from the node into the model (hold at VSS)
vint   output     Integrator voltage
cmp    output     Comparator output, VSS to VDD through 1 kOhm
vdd    supply     Supply, sets the comparator's high level
vss    supply     Ground
=====  =========  ================================================================

3 Parameters
------------

The parameters are listed below with their default values. The model bench
writes every one of them, measured at its corner, into a model card (Section 4).

=========  =========  ====================================================
Parameter  Default    Meaning
=========  =========  ====================================================
gmi        18 uS      Transconductance into each T node per differential volt
ilim       1.9 uA     Limit of the tanh transconductor's output current
cin        0.2 pF     Capacitance of each input to VSS
gm1        48 uS      Follower M1
n1         1.3        Slope factor of M1
gds1       0          Output conductance of M1, from m to T
gm2        1 uS       Diode M2 (gm plus gds)
n2         1.0        Slope factor of M2 against its body
gm3        40 uS      Diode M3 with everything else at T
k          1.0        Copy ratio
c1         1.1 pF     Capacitance from n to VSS, cgs1 apart
c2         1.1 pF     Capacitance from m to VSS
cx         40 fF      Capacitance bridging n and m
gmm        0          Conductance from m to VSS
cgs1       0          Gate-source capacitance of M1, from n to T
gain       5          Current gain from d to the rectifier, rectifier ratio included
fband      1.2 MHz    First-order band limit ahead of the rectifier
fservo     20 kHz     High-pass corner of the DC servo
rect       1.0        Rectifier ratio
ismooth    0.5 nA     Rounding of the absolute value near zero
ith        24 nA      Threshold current
cint       0.8 pF     Integrator capacitance
vknee      50 mV      Voltage below which the sink falls off
vtop       0.2 V      Distance from VDD at which the rectifier runs out
vtrip      0.3 V      Rising trip level of the comparator
vhyst      30 mV      Hysteresis
vsmooth    2 mV       Width of the comparator's transition
tcmp       0.2 us     Time constant of the comparator's state
tau        1 us       Time scale of the biquad's derivative state
gunit      1 uS       Conductance of the state nodes
=========  =========  ====================================================

4 Parameters at a corner
------------------------

The bench ``model`` of signoff/fritone.toml measures the parameters on the
transistor blocks at its corner, with the biquad core extracted from its
layout, and never by device name. Each half is probed in .ac at 500 kHz by a
current pushed into T, n or m of half p and drawn from the same node of half
n, so that the shared bias line stays still as it does in operation. The
three runs give the differential half's admittance matrix and copy row, from
which the biquad parameters follow. The same deck gives gmi and cin at
500 kHz, cint from the admittance of VINT, and the amplifier's band shape
from the response of its input node X1 to d. The threshold deck gives I_th
and the copy difference at threshold, and a block deck gives ilim from a
differential sweep with T held at its operating point and the comparator's
rising and falling trip levels from a slow triangle.

The amplifier's output current is not reachable at a pin, so gain carries
the rectifier's ratio and rect is 1. gain is set so that the model's mean
rectified current reaches I_th at the transistors' peak copy difference at
threshold. vknee, vtop, vsmooth, tcmp, ismooth, tau and gunit keep their
defaults.

The bench writes the card into its run folder as fritone_model.spice, under
the model name fritone_fit. A run such as::

    signoff sim signoff/fritone.toml model --corner ss_cold -j 2 --out build/signoff/records

leaves it in build/signoff/records/spec/model/ss_cold/fritone_model.spice. A
deck run outside signoff includes that file, loads build/models/fritone.osdi
(``osdi`` in .spiceinit, or ``pre_osdi`` in its control block) and
instantiates the model as below::

    N1 inp inn bp vint cmp vdd 0 fritone_fit

The card holds no temperature or supply, so a record names the corner whose
card it used.

5 Agreement with the transistors
--------------------------------

The bench runs the model through the input resistors to d in .ac, beside the
transistors' own .ac in the same run, and through the threshold deck's
stepped amplitudes with VINT held at 0.15 V. The table gives its figures at
the three corners, with the core extracted.

============================  ======  =======  =======
Figure                        tt      ss_cold  ff_hot
============================  ======  =======  =======
f0, transistors (kHz)         486.2   425.8    556.9
f0, model (kHz)               497.2   434.4    571.1
f0_error_pct                  2.26    2.03     2.56
Q, transistors                1.328   1.356    1.296
Q, model                      1.320   1.350    1.284
Threshold, transistors (mV)   2.95    3.08     2.97
Threshold, model (mV)         3.05    3.14     3.11
============================  ======  =======  =======

The model's centre frequency lies 2 to 2.6% high because M1's charge is shared
unevenly between its source and drain, a one-way coupling from n that the
polynomial leaves out.
