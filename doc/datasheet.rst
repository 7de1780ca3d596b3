==========================================
Fritone wake-up channel datasheet
==========================================

1 Description
=============

Fritone is a SKY130 hard macro that watches the baseband of an envelope
detector for a 500 kHz wake-up subcarrier and raises WAKE when it is present.
It listens on 22 uW and draws a few nanoamperes when disabled.

The differential baseband is converted to current by a degenerated PMOS
transconductor and filtered by a differential current-mode MOSFET-C
band-pass biquad on the Ford-Girling parallel C-D simulator, with no op-amp.
The difference of the two band-pass copy currents is servoed, amplified,
band limited, full-wave rectified in current mode and integrated on a MIM
capacitor against a mirrored threshold current. A hysteretic comparator
senses the integrator, and a small sequencer blanks the flag after enable
until the second rising edge of the 32.768 kHz clock. Every bias current is
mirrored from the PTAT reference current IREF, so that the weak-inversion
transconductances of the biquad, and with them its centre frequency, hold
over temperature.

The detection threshold is near 3 mV peak at 500 kHz. A burst above it
charges the integrator at a rate that grows with its excess over the
threshold, so a 5 mV burst wakes the channel in about 25 us at the typical
corner once the channel has settled after enable. The first burst after a
supply ramp is slower, because the rectifier's half-wave mirror node starts
near VDD. Tones of 4 mV at 150 kHz and 1.5 MHz never wake it.

2 Block diagram
===============

The channel is built from the six blocks below, each one SPICE subcircuit
except the sequencer, which is SystemVerilog synthesised to the kit's
sky130_fd_sc_hd cells.

::

              ┌────────────┐ TP,TN ┌────────────────┐ BPP,BPN ┌────────────────────┐ VINT ┌─────┐ CMP ┌─────┐
   INP,INN ──►│ fritone_gm ├──────►│ fritone_biquad ├────────►│ fritone_rect       ├─────►│ cmp ├────►│ seq ├──► WAKE
              │ 18 uS/side │       │ C-D band-pass  │ copies  │ servo, gain 5,     │      └─────┘     │     │
              └────────────┘       │ (drawn)        │         │ band limit, class- │◄── READY ────────┤     │
                                   └────────────────┘         │ AB rectifier, I_th │       VALID ────►│     │
                                                              └────────────────────┘  EN, CLK32K ────►└─────┘
   IREF (PTAT) ──► fritone_bias: 100 nA to each block, VTRIP = VDD/6, bias-valid level, EN power-down

.. table:: Blocks and their supply currents, from the architecture's budget

   ==============  ==============================================================  ============
   Block           Function                                                        Budget (uA)
   ==============  ==============================================================  ============
   fritone_bias    IREF mirrors, EN power-down, comparator reference, bias-valid   1.3
   fritone_gm      PMOS split-tail pair with res_high_po degeneration              4.0
   fritone_biquad  M1, M2 and its copies, M3 and start-up helper, C1 and C2        4.6
   fritone_rect    copy difference, servo, gain-5 amplifier, rectifier, C_int      6.0
   fritone_cmp     PMOS-input comparator with internal hysteresis                  0.6
   fritone_seq     two-flop synchroniser and wake gate                             leakage
   ==============  ==============================================================  ============

The comparator reference divider, added after the budget was set, draws
0.4 uA more in fritone_bias. The whole channel takes 22.25 uW at tt
(Section 5).

3 Ports
=======

The macro has the ports listed below. Levels are those at the typical corner.

=========  =========  ===========================================================================
Port       Direction  Description
=========  =========  ===========================================================================
VDD        supply     1.8 V, 1.62 to 1.98 V
VSS        supply     Ground, the only substrate tie
INP, INN   input      Differential baseband, common mode 0.3 V, driven through 50 kOhm per side
IREF       input      Reference current drawn out of the pin, 500 nA at 27 C, proportional to
                      absolute temperature, present while EN is high and off while EN is low.
                      A reference left on flows from VDD through the pin, far above the
                      powered-down limit.
EN         input      Enable, active high, asynchronous
CLK32K     input      32.768 kHz clock, running in every state
WAKE       output     Wake flag, 1.8 V CMOS, drives one kit buffer input
=========  =========  ===========================================================================

4 Operating conditions
======================

Every figure of Section 5 holds at the three corners below. The benches drive
INP and INN from an envelope-detector model through 50 kOhm per side with
1 us envelope edges, and EN and CLK32K through 1 kOhm with 5 ns edges.

.. table:: Corners

   =======  =======  ==========  ===============  ==========================
   Corner   Process  Supply (V)  Temperature (C)  Resistors and capacitors
   =======  =======  ==========  ===============  ==========================
   tt       tt       1.80        27               typical
   ss_cold  ss       1.62        0                high
   ff_hot   ff       1.98        70               low
   =======  =======  ==========  ===============  ==========================

The project's own rows add the crossings of these pairings where they bear on
the band-pass filter and headroom (ss at 70 C, ff at 0 C, ff at 1.62 V), and
the block benches were run once at the remaining crossings of temperature,
supply and passives.

5 Electrical characteristics
============================

The table gives each figure at the three corners with its limit from the
specification, where the figure comes from and the run that made it. "Core
extracted" means transistors throughout, with the biquad core taken from the
Magic extraction of its layout and the other blocks as schematics with
estimated wire loads. Every figure but the nominal threshold comes from
``make check`` at commit 923fd8e (signoff 1.6c), before the Gm was drawn and
the core redrawn (Section 12 and the README give the figures that moved
since). The nominal threshold comes from ``make check`` at commit d500e5b on
2026-12-25 (signoff 1.6c, row ``threshold_window``), whose whole-channel
benches take the transconductor from its extraction too ("core and Gm"). A
blank cell is a corner at which the specification sets no limit.

.. table:: Electrical characteristics

   ==========================================  ============  ========  ========  ========  ==============
   Parameter                                   Limit         tt        ss_cold   ff_hot    Source
   ==========================================  ============  ========  ========  ========  ==============
   5 mV burst to WAKE after settling (us)      at most 40    24.8                            core extracted
   6 mV burst to WAKE (us)                     at most 60    19.0      22.3      17.3      core extracted
   Wakes on a 4 mV tone at 150 kHz, 200 us     0             0         0         0         core extracted
   Wakes on a 4 mV tone at 1.5 MHz, 200 us     0             0         0         0         core extracted
   Band-pass centre frequency f0 (kHz)         400 to 625    486.4     425.9     557.1     core extracted
   Band-pass pole Q                            1.1 to 2.0    1.327     1.354     1.294     core extracted
   Least phase margin of the loops (deg)       at least 45   57.0      48.3      67.7      core extracted
   Threshold, nominal devices (mV)             2.2 to 3.8    3.144     3.265     3.325     core and Gm
   Threshold sigma over mean, 40 samples       at most 0.12  0.059                           core extracted
   Second harmonic, worse copy, 10 mV (dB)     at least 40   14.1                            core extracted
   Listening power (uW)                        at most 35    22.25                           core extracted
   Supply current, EN low, IREF off (nA)       at most 100   2.4       1.9       5.3       core extracted
   Enable to a valid WAKE (us)                 at most 100   78.8      82.6      77.3      core extracted
   Flags during power-up, ramps included       0             0         0         0         core extracted
   Loops stuck after a supply ramp             0             0         0         0         core extracted
   Model f0 against the transistors (%)        at most 5     2.26      2.03      2.56      model
   ==========================================  ============  ========  ========  ========  ==============

The 5 mV burst arrives once the channel has settled after enable from a
powered-down operating point. The first burst after a supply ramp is slower
(Section 1).

The second harmonic is the specification's stretch goal and is not met
(Section 13). The threshold sigma also meets the stretch goal of 0.06.

The project's own rows bound the operating point and the parts that the
specification leaves to the design. They are listed below from the same run.

.. table:: Project rows

   ==============================================  =============  ==============  ========  ========  ==============
   Parameter                                       Limit          tt              ss_cold   ff_hot    Source
   ==============================================  =============  ==============  ========  ========  ==============
   Least Vds - Vdsat, saturated devices (mV)       at least 100   166.5           163.6     145.3     core extracted
   Same at ff, 1.62 V, 70 C (mV)                   at least 100                             117.9     core extracted
   Least Vds of the followers M1 (mV)              at least 200   278.3           266.4     297.9     core extracted
   f0 at ss, 70 C and at ff, 0 C (kHz)             400 to 625                     435.2     548.8     core extracted
   Q at ss, 70 C and at ff, 0 C                    1.1 to 2.0                     1.345     1.302     core extracted
   Threshold of 40 samples (mV)                    2.2 to 3.8     2.67 to 3.53                        core extracted
   Idle rectified current over I_th, 40 samples    at most 0.25   at most 0.141                       core extracted
   Rectified own noise over I_th                   at most 0.25   0.060           0.010     0.168     estimate
   WAKE pulses in 335 us of noisy idle             0              0               0         0         estimate
   Model f0 (kHz)                                  400 to 625     497.2           434.4     571.1     model
   Model threshold (mV)                            2.2 to 3.8     3.076           3.208     3.259     model
   ==============================================  =============  ==============  ========  ========  ==============

6 Band-pass response
====================

The curves and records of Sections 6 to 10 come from the make targets named
under each, outside CI, run on the design of the same commit. Their CSV files
are committed with the command that made them.

The response is taken from the differential input, through the 50 kOhm
source resistors, to the copy difference d at the rectifier's input, with
the core extracted. Its peak gain is 3.56, 3.39 and 3.85 uA/V at tt, ss_cold
and ff_hot (``make records-bandpass``).

.. figure:: bandpass.png

   Band-pass response at the three corners (transistors, core extracted,
   .ac), from ``make records-bandpass`` and ``make plots``.

7 Threshold distribution
========================

The threshold of each mismatch sample is computed from its own band-pass
gain at 500 kHz, its rectifier transfer and its threshold current, all drawn
in one ngspice run. Over the 40 fixed-seed samples at tt the statistics
below were found.

.. table:: Threshold over 40 mismatch samples at tt

   =================  ========
   Statistic          Value
   =================  ========
   Mean (mV)          2.981
   Sigma over mean    0.059
   Least (mV)         2.673
   Greatest (mV)      3.527
   =================  ========

The budget puts the copy ratio and the amplifier gain first among the
mismatch terms. With the servo, the rectified current with no input stays
under 0.141 of I_th in every sample, and a no-input run of the whole channel
over 260 us gives no WAKE in any of the 40 samples (``make records-idle-wakes``).

.. figure:: threshold_histogram.png

   Threshold of 40 mismatch samples at tt (transistors, core extracted),
   from ``make records-threshold`` and ``make plots``.

8 Noise and false wakes
=======================

ngspice's devices make no noise in a transient, so the noise figures are
estimates. A .noise run gives the density of the noise current at the
rectifier's input and the gain from the input, and a seeded random current of
the same density and bandwidth is injected there in an idle transient.

.. table:: Noise, estimates from .noise with the core extracted

   ==================================================  ========  ========  ========
   Figure                                              tt        ss_cold   ff_hot
   ==================================================  ========  ========  ========
   Input-referred density at 500 kHz (nV/rtHz)         191       195       201
   Input-referred noise over the -3 dB band (uV rms)   120       104       128
   Noise current at the rectifier input (nA rms)       8.3       7.5       9.7
   Rectified noise over I_th                           0.060     0.010     0.168
   False-wake rate, log10 of wakes per second          -36.8     -27.4     -38.8
   ==================================================  ========  ========  ========

The false-wake rate is a Chernoff bound. The integrator trips when the
rectified noise, averaged over a window T, exceeds I_th plus the trip charge
C_int VTRIP over T. The noise is taken as Gaussian, rectified without a dead
zone and sampled independently at twice the width of the signal band, which
is far narrower than the noise's own, and the bound is maximised over T. The
rate is below one wake in 10^27 seconds at every corner. The idle transients
with the injected noise give no WAKE pulse in 335 us at any corner.

9 Power-up timing
=================

EN low turns every mirror off, opens the reference divider, and clears the
sequencer asynchronously. The sequencer's two flip-flops stay cleared unless
both EN and the bias-valid level of fritone_bias are high, so a supply ramp
with EN already high cannot raise READY before the channel is biased.

.. table:: Power-up timing

   ===============================================  ===========  ========  ========  ========
   Figure                                           Limit        tt        ss_cold   ff_hot
   ===============================================  ===========  ========  ========  ========
   EN to a valid WAKE, 6 mV burst from EN (us)      at most 100  78.8      82.6      77.3
   Flags with no input, EN near a clock edge        0            0         0         0
   Flags with no input, 1 us and 100 us ramps       0            0         0         0
   Loops stuck 50 us after a 1 us or 100 us ramp    0            0         0         0
   ===============================================  ===========  ========  ========  ========

READY rises on the second rising edge of CLK32K after EN and the bias-valid
level are both high, 30.5 to 61 us after EN. It releases the integrator, slows the servo and ungates
WAKE, which then follows the comparator.

10 Interferers and blockers
===========================

The interferer map and the blocker cases run on the Verilog-A model, with its
parameters measured on the transistor blocks at each corner by the model
bench. The model's centre frequency lies 2.0 to 2.6% above the transistors'
and its threshold 2.0 to 4.9% above. A tone is held for 200 us at each of 23
frequencies from 50 kHz to 5 MHz and 11 amplitudes up to 20 mV.

.. figure:: interferers.png

   Wake on a tone held for 200 us (model, parameters fitted at each corner),
   from ``make records-interferers`` and ``make plots``.

On the model, no tone of 20 mV or less wakes the channel below 99.8 kHz or
above 1.58 MHz at any corner, and the 4 mV tones at 150 kHz and 1.5 MHz keep a
margin of three times or more in amplitude. On transistors the channel is
less selective below the band than the model. Tones held for 200 us at
150 kHz and just below 100 kHz that the model's map lets pass can wake it at
tt and ss_cold, so the map is no bound for the transistor channel below the
band.

In the blocker cases a 5 mV burst starts 100 us after a 20 mV tone. A 20 mV
tone at 150 kHz is above the smallest waking amplitude there, so it wakes the
channel on its own at every corner. At 1.5 MHz the burst is detected after
6.6 us at tt and 14.7 us at ss_cold, and at ff_hot the tone alone wakes the
channel first. The model's latencies run
10 to 19% shorter than the transistors', so they are lower bounds.

.. figure:: wake_latency.png

   Wake latency against burst amplitude at tt (transistors, core extracted),
   from ``make records-wake`` and ``make plots``.

11 Sequencer
============

The sequencer is checked in Icarus by a self-checking testbench around a
behavioural comparator, on the RTL and on the synthesised gate netlist, and by
a reset test that fails on any unknown output. The kit's stock OpenROAD flow
places and routes it on sky130hd, and each corner is timed in its own session
with a 5% derate.

.. table:: Sequencer results from the same run

   ===========================================  ===========  ========
   Figure                                       Limit        Value
   ===========================================  ===========  ========
   Testbench failures                           0            0
   Unknown outputs after reset                  0            0
   Setup slack, slow corner (ns)                at least 0   96.37
   Hold slack, slow corner (ns)                 at least 0   1.369
   Setup slack, fast corner (ns)                at least 0   98.92
   Hold slack, fast corner (ns)                 at least 0   0.296
   Routing and antenna violations               0            0
   ===========================================  ===========  ========

12 Layout
=========

Two blocks are drawn, each by its own gdstk script in ``layout/`` that
places its devices for the matching the block needs and wires them with
straight straps. The scripts share only the device and row drawing of
``layout/devices.py``. Each block has a configuration of kind analog that
runs the kit's KLayout deck and Magic's full rules, extracts the layout in
Magic, matches it in netgen and simulates the extraction at every corner
against one row on that block alone. The table below gives their size and
the figures of the last full run.

.. table:: Drawn blocks

   ==============  =============  ==========  ==================================  =====================
   Cell            Size (um)      Area (um2)  Row on the block alone              Least to greatest
   ==============  =============  ==========  ==================================  =====================
   fritone_biquad  130.1 x 57.0   7413        core_f0 (kHz), 400 to 625           436.3 to 570.6
   fritone_biquad                             core_q, 1.1 to 2.0                  1.266 to 1.329
   fritone_biquad                             copy_balance, 0.98 to 1.02          0.991 to 0.994
   fritone_gm      86.9 x 62.9    5470        gm_side (uS), 16.2 to 20.5          16.48 to 20.13
   ==============  =============  ==========  ==================================  =====================

The core's halves are mirror images about its vertical axis. M2 and its copy
units of each half share two diagonally placed isolated p-wells, M3 is a
common-centroid row with dummies, and IB, the gate line of both halves'
feeds, leaves the cell on the axis, so that its coupling into the two halves'
n and m nodes is equal. The ratio of the two copies' gains at 500 kHz is a
row of the core's configuration. Half p's C1 and C2 lie to the left and half
n's to the right.

.. figure:: fritone_biquad_layout.png

   Layout of the biquad core (``make layout-png``).

The transconductor's input pair is one common-centroid row (units in the
order ABBABAAB twice, a dummy at each end), the tails and the IB diode are
interleaved in three rows with end dummies, and the degeneration resistor
lies between two dummy stripes. The INP and INN wires are mirror images, and
their extracted capacitances to the pair's sources are 12.47 and 12.36 fF.

.. figure:: fritone_gm_layout.png

   Layout of the transconductor.

The rectifier path is not drawn yet. A drawing with the matching it needs
passed its own DRC, LVS and band-limit row, but its gain mirror had to be
shortened for the band limit with the drawn wiring, which widened the offset
at X1 past what the servo settles after READY, and on its extraction the
class-AB stack could not follow the conveyor at 500 kHz (Section 13). The
channel simulates the rectifier's schematic with estimated wire loads.

13 Rows not met
===============

The rows and parts below are not met and stand in the pending list.

.. table:: Rows not met

   ========================================  ==============  ==========  ==============================================
   Row                                       Limit           Best        Reason
   ========================================  ==============  ==========  ==============================================
   Second harmonic at the copy difference,   at least 40 dB  34.3 dB     Set by the mismatch of the halves. The nominal
   10 mV, 40 samples (stretch goal)                          (least)     core gives 52.6 dB, and 29 of 40 samples reach
                                                                         40 dB (make check at 623b085).
   Threshold sigma (stretch goal)            at most 0.06    0.064       The Gm's extraction redraws every sample's
                                                                         mismatch (signoff sim of threshold, 40
                                                                         samples at cec9436).
   Drawn rectifier path                      drawn, in the   not kept    Its band limit needs a shorter gain mirror,
                                             channel                     whose offset the servo does not settle after
                                                                         READY in 2 of 40 samples, and its class-AB
                                                                         stack is too slow on the extraction.
   ========================================  ==============  ==========  ==============================================
