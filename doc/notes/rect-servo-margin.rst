Servo margin against the offset at X1
=====================================

With the extracted transconductor in the channel, the threshold bench over
40 samples at tt put the servo of sample 7 at +22.81 nA against a range of
22.74 nA, and sample 40 at -15.97 nA. Sample 7 idled at 0.41 of I_th and
sample 40 at 0.99, since near the end of its tanh the servo had not settled
in the first transient step. The servo output of the set had a sigma of
8.6 nA against the 4 to 5 nA that the architecture took for the copies
alone.

Contributors
------------

The offset was split by an operating point of the whole channel for each of
the 40 seeds (extracted Gm and core, schematic rectifier). In each sample the
mismatch of one group of devices at a time was set back to its nominal value
with the other draws kept, and the change in the servo output was taken as
that group's share. The tail was widened for this run only, so that no
sample railed, which leaves every draw in its place. The shares add up to
the servo output less 2.6 to 3.7 nA, which is the nominal offset.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Sigma over 40 samples (nA at X1)
   * - Gain mirror
     - XA1, XA1O1 to XA1O5
     - 6.01
   * - Copy-difference mirror
     - XNID, XNIO
     - 3.38
   * - Transconductor and core
     - fritone_gm, fritone_biquad
     - 2.10
   * - Output bias against its cancel units
     - XPI1 to XPI3, XCAN1 to XCAN15
     - 1.95
   * - Feeds
     - XPSP, XPSN
     - 1.41
   * - Amplifier line and IB units
     - XPAD, XNA1 to XNA4, XREF1 to XREF4, XPB1 to XPB5
     - 0.24
   * - Everything else
     - sense followers and mirrors, cascodes, conveyor, bias block
     - under 0.15 each
   * - Servo output
     - all
     - mean 3.70, sigma 8.84, -15.97 to +23.31

The servo pair, its mirror and its tail add nothing, since they only move
the servo node. The nominal offset of +3.37 nA comes from the gain mirror's
drain voltages. Its outputs sit at 0.54 V on Y and carry 302.0 nA against
305.1 nA in the diode at 0.77 V, which leaves about 15 nA at Y, or 3 nA at
X1.

The gain and copy-difference mirrors set their own poles (the band limit at
X1 and the pole at NI). For a fixed pole the offset of such a
mirror grows with the square root of its gm, whatever its area, so neither
can be halved without halving its pole or its current. Perfect feeds and a
perfect NI mirror together would only bring the sigma from 8.8 to about
8.0 nA. The servo's range was widened instead.

Attempts
--------

Both attempts keep the pair at w=4 l=1 in weak inversion, so that the
tail's node keeps its headroom, and scale the servo capacitor with the
tail to hold the loop's crossover.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Tail at tt
     - Stability at ss_cold
     - Result
   * - Tail w=2 l=8, servo capacitor 0.30 pF (w=12 l=12)
     - 57.7 nA
     - fast servo 36.0 degrees at 162 kHz, slow servo 45.8 degrees at 26 kHz
     - dropped
   * - Tail w=2 l=8, servo capacitor 0.46 pF (w=15 l=15)
     - 57.7 nA
     - fast servo 52.1 degrees at 113 kHz, slow servo 59.5 degrees at 18 kHz
     - kept

A tail of twice the unit's width carries 2.36 times the 24.5 nA of the w=1
unit, because of the narrow unit's higher threshold. The pair's gm rose by
that factor, so the 0.30 pF capacitor left the loop 18% faster than before
and took the fast servo to 36 degrees.

Results
-------

The tail and the servo capacitor change no draw, so the 40 samples are the
ones that failed before. The figures below come from signoff sim, one bench
at a time (extracted Gm and core, schematic elsewhere).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner and run
     - Value
   * - Idle over I_th, 40 samples (row idle_rect)
     - tt
     - 0.083 to 0.162, worst in sample 36 (settled 4.10 nA)
   * - Servo output, 40 samples
     - tt
     - -15.97 to +23.31 nA, sigma 8.95 nA, range 53.8 to 60.8 nA
   * - Least servo margin, 40 samples
     - tt
     - 30.9 nA to the high end (sample 7), 38.6 nA to the low end (sample 40)
   * - Samples 7 and 40
     - tt
     - 0.115 and 0.111 of I_th, first step 0.03 and 2.53 nA
   * - Threshold, 40 samples (rows threshold_window_samples, threshold_sigma)
     - tt
     - 2.709 to 3.676 mV, sigma over mean 0.0623
   * - Threshold, nominal devices (row threshold_window)
     - tt, ss_cold, ff_hot
     - 3.003, 3.198, 3.116 mV
   * - Servo output and margins, nominal devices
     - tt, ss_cold, ff_hot
     - 3.37, 2.98, 4.23 nA, least margin 54.4, 52.5, 58.9 nA
   * - Least phase margin (row stability)
     - tt, ss_cold
     - 61.4, 52.1 degrees
   * - idle_noise over I_th, an estimate
     - tt, ss_cold, ff_hot
     - 0.061, 0.012, 0.166
   * - Least headroom (row headroom)
     - ss_cold
     - 160.9 mV
   * - wake_6mv latency
     - tt
     - 19.2 us
   * - power_up enable to valid, spurious flags
     - ss_cold
     - 82.98 us, none

The worst idle current is now the class-AB rest current of sample 36, not
the servo. The startup, noise_wakes and rejection benches were not run on
this design, and the threshold sigma still misses the stretch goal of 0.06.
The gain mirror remains the largest share of the offset.
