Idle rectified current at the hot crossing
==========================================

At ff with 1.98 V, 70 C and high passives (ff_high_rc), the crossings run
gave one mismatch sample (14) at 0.276 of I_th with no input, against 0.25.
On the present netlists that sample no longer stands out. The threshold
bench at ff_high_rc (40 samples, extracted core) gave 0.100 to 0.233, with
sample 14 at 0.124. Restoring the bias block from before the comparator
reference change and the bench's earlier deck text gave 0.167 for sample 14,
so the case was studied over the whole population instead.

Cause
-----

The bench read the idle current 29 to 45 us after READY. The half-wave
mirrors, which the follower drains reach only after READY, charge from the
class-AB rest current alone. At ff_high_rc with nominal devices RO rose from
0.05 nA at 56 us to its final 6.09 nA at 120 us (a 200 us idle transient),
which the operating point gives as well. The bench had read 3.83 nA. At tt
the settled figure is 2.35 nA against the 0.32 nA that the bench printed.
The bench now takes the worse of the operating point and the first step.
With that, the design as it stood gave 0.196 to 0.282 at ff_high_rc, and 6
of 40 samples exceeded 0.25 (threshold bench, extracted core).

The settled idle current is the rest current of the main followers, 1.79 nA
in the NMOS units and 4.20 nA in the PMOS units at ff_hot (operating point,
schematic rectifier). The eight worst samples have servo outputs from
-13 to +9 nA, spread like the rest, and I_th at ff_high_rc is 27.6 nA, 16% over tt, so neither
the residual offset nor the threshold current is the cause. Two effects
raise the rest current at fast and hot:

* The lvt PMOS diode of the stack (XRP, 100 units at 11 nA) sat at a Vsg of
  13 mV, under one thermal voltage. Its own Vds cut its current to 0.36 of
  the saturated value, so the saturated followers carried 2.8 times their
  share of the translinear product, or 1.7 times in each half. At tt and
  ss_cold the diode sits at 143 mV and 289 mV.
* The servo nulls the sense followers (l = 1.7 um) at a ratio of 1.11, which
  leaves the main followers (l = 1 um) at 0.43. The unequal halves add 9%
  to the sum.

Every part of the idle current scales with the rest current per follower
unit, so the worst sample stayed about 1.3 times the nominal figure.

Attempts
--------

The table below gives each attempt with nominal devices (threshold bench,
schematic rectifier, extracted core). The idle current is the settled one,
and the sample figures are the worst of 40.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Idle over I_th, tt and ff_hot
     - Threshold (mV), tt, ss_cold and ff_hot
     - Result
   * - Design as it stood
     - 0.099, 0.221
     - 2.95 at tt
     - 0.282 at ff_high_rc, 6 of 40 samples over 0.25
   * - Main followers at l = 1.7 um, as the sense followers
     - 0.055, 0.119
     - 3.86, 4.10, 3.85
     - dropped, threshold window missed
   * - Three main follower units instead of five
     - 0.060, 0.132
     - 3.11, 3.23, 3.27
     - 0.214 at ff_high_rc, dropped for the servo (see below)
   * - Three main units with a 0.22 pF servo capacitor
     - 0.060 at tt
     - 3.17 at tt
     - 2.18 at tt in sample 17, dropped
   * - Three main units, stack diodes XRN of 400 and XRP of 25 units, sink
       at 4 of 17 units
     - 0.066, 0.099
     - 2.98, 3.11, 3.19
     - 0.170 at ff_high_rc, 0.350 at tt in sample 17, dropped
   * - Five main units, stack diodes of 400 and 25 units (kept)
     - 0.102, 0.154
     - 2.98, 3.14, 3.11
     - 0.202 at ff_high_rc, 0.141 at tt

Longer followers balanced the halves and cut the rest current, but the copy
difference needed at the threshold rose by 31% at tt, against about 12% from
the smaller share of the main followers alone. They put 1.7 times the gate
area on GN and GP, the conveyor's slow nodes.

Fewer main units lower the rest current without that load, but the sense
followers then take about 28% of the signed current instead of 19%, which
raises the servo's slow loop gain by about 1.5. The stability bench put the
slow crossover at 27 to 29 kHz and gave 40.6 degrees at ss_cold (schematic,
design of the last dropped row). With three main units, the 100-unit stack
diodes and a servo capacitor of 0.22 pF the margin came back to 52.7
degrees, but the larger capacitor also slows the fast servo, and sample 17 at tt then read
2.18 of I_th in the first step (51.8 nA, settled 1.8 nA). That sample needs
-10.9 nA from the servo. With three main units its servo capacitor rested at
1.43 V before the bias came up, against 0.99 V with five, and the fast servo
was still slewing at READY even with the 0.15 pF capacitor (0.79 V against a
final 0.6 V), so the first step read 0.350 of I_th. With five main units the
same sample settles 10 us before READY.

A narrower XRP raises its Vsg, which keeps its Vds out of the low region,
and a wider XRN holds the translinear product. At 25 units XRP sits at 40 mV
at ff_hot, and the followers' rest current there falls by about 30%, while
it rises by 3 to 5% at tt and ss_cold (operating point, schematic). This
change alone is kept, with five main followers, the 0.15 pF servo capacitor
and the 2 of 8 threshold sink as before. A single run of sample 17's
deck at tt with that design reads 0.63 nA in the first step and 2.45 nA
settled.

Results
-------

The kept design gives the figures below (signoff sim, one bench at a time,
extracted core, schematic elsewhere).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner and run
     - Value
   * - Idle over I_th, 40 samples
     - ff_high_rc
     - 0.137 to 0.202
   * - Idle over I_th, 40 samples
     - ff_hot_low
     - 0.132 to 0.194
   * - Idle over I_th, 40 samples (row idle_rect)
     - tt
     - 0.089 to 0.141
   * - Threshold, 40 samples
     - ff_high_rc
     - 2.57 to 3.48 mV, sigma over mean 0.064
   * - Threshold, 40 samples (rows threshold_window_samples, threshold_sigma)
     - tt
     - 2.67 to 3.53 mV, sigma over mean 0.059
   * - Threshold, nominal devices (row threshold_window)
     - tt, ss_cold, ff_hot
     - 2.98, 3.14, 3.11 mV
   * - Least phase margin (row stability)
     - tt, ss_cold, ff_hot
     - 57.0, 48.3, 67.7 degrees
   * - idle_noise over I_th, an estimate
     - tt, ss_cold, ff_hot
     - 0.060, 0.010, 0.167
   * - Least headroom (rows headroom, headroom_ff_low)
     - tt, ss_cold, ff_hot, and ff_hot at 1.62 V
     - 166.5, 163.6, 145.3 and 117.9 mV
   * - wake_6mv latency
     - tt, ss_cold, ff_hot
     - 19.0, 22.2, 17.3 us
   * - wake_5mv latency
     - tt
     - 24.8 us
   * - reject_150k and reject_1m5 wakes
     - tt, ss_cold, ff_hot
     - 0 in each
   * - listen_power
     - tt
     - 22.25 uW
   * - power_down
     - tt, ss_cold, ff_hot
     - 2.4, 1.9, 5.4 nA
   * - power_up enable to valid, spurious flags
     - tt, ss_cold, ff_hot
     - 78.7, 82.5, 77.3 us, none
   * - startup stuck loops
     - tt, ss_cold, ff_hot
     - none

The idle current at ff_hot is still set by the followers' rest current, so
the worst sample stays about 1.3 times the nominal figure, 0.048 under the
limit at ff_high_rc.

