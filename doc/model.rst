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
driven by a tanh-limited transconductor. The copy difference passes a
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
c1         1.1 pF     Capacitance from n to VSS
c2         1.1 pF     Capacitance from m to VSS
cx         40 fF      Capacitance bridging n and m
gmm        0          Conductance from m to VSS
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
