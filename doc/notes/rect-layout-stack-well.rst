Rectifier transfer of the drawn class-AB stack
==============================================

The extracted rectifier delivered less than half the rectified current of
its schematic. A copy of the rect_block deck without its device probes,
driven with 5.2 nA peak at 500 kHz at tt, gave 10.4 nA of RO current with
the extraction, 24.9 nA with its wiring capacitance removed and 25.2 nA for
the schematic. On the whole channel at tt with nominal devices, a copy of
the threshold deck without its servo probes gave a threshold of 4.42 mV with
the extracted rectifier, above the window's 3.8 mV. wake_6mv at tt gave
39.25 us with the extracted rectifier against 17.48 us with the schematic
one.

Cause
-----

The stack swings about 0.3 V in every period, since each follower has to go
from its rest current to its peak in weak inversion. Any charge that this
swing couples into Y reaches Y without passing through a follower, so the
half-wave mirrors never see it. In the drawing, five main and two sense
followers on each side put their gate heads over wells tied to Y, and the
trunk of Y ran beside that of GN. GN, GM and GP carried 15.5 fF of wiring to
Y, about 7 nA peak at the stack's swing, on top of the followers' own gate
capacitance and against some 40 nA of signal current in the followers at
the threshold. The 85 fF of XRN's well to its deep n-well and the 10 nA
stack current slowed the stack as well, but less.

Fix
---

Each side now has one main follower (w=1 l=1) and one sense follower
(w=0.42 l=1.8), and the trunk of Y no longer runs beside the stack's trunks.
The wiring of GN, GM and GP to Y fell to 6.9 fF. The main followers keep a
fifth of the former width, so the stack current rose from 10 nA to 50 nA for
the same rest current, and the stack's pull-up slews five times faster. XCA
carries 450 nA (w=3.5 l=1) in place of 130 nA, fed by four 100 nA units of
the amplifier line, and the fast mode adds 400 nA to the stack from four
more, so that XCA carries the same current in both modes.

With the conveyor faster, READY's coupling into the servo node set the first
idle step of the threshold bench, which is described in the note on the
servo node's kick from READY.

Attempts
--------

The rect_block copy reads RO 30 to 40 us after READY, and the settled figure
is taken 94 to 110 us after READY. The edited netlists were the extraction
of the third row with capacitors removed or added (tt, nominal devices).

.. list-table::
   :header-rows: 1

   * - Attempt
     - RO at 5.2 nA, extracted
     - RO at 5.2 nA, schematic
     - Result
   * - Design as it stood
     - 10.4 nA
     - 25.2 nA
     - threshold 4.42 mV
   * - Stack at 50 nA, five main followers of w=0.42 l=2.1, two sense
       followers of w=0.42 l=3.6, bypass at 80 nA
     - 12.4 nA
     - 24.2 nA
     - kept in part
   * - XCA at 450 nA with a 400 nA bypass and fast mode from the amplifier
       line
     - 13.3 nA, 15.5 nA settled
     - 24.0 nA
     - kept
   * - Edited netlist, all capacitance of GN, GM and GP removed
     - 22.5 nA settled
     -
     - the stack's wiring is the cause
   * - Edited netlist, 0.6 pF between GN and GP
     - 17.7 nA settled
     -
     - dropped
   * - Edited netlist, GM's well capacitance removed, as a bootstrapped deep
       n-well would do, with 0.6 pF between GN and GP
     - 17.7 nA settled
     -
     - dropped
   * - Edited netlist, XCA at 900 nA, with 0.6 pF between GN and GP
     - 17.0 nA settled
     -
     - dropped
   * - Edited netlist, coupling of GN, GM and GP to Y removed
     - 21.2 nA settled
     -
     - the coupling to Y is the cause
   * - Trunk of Y moved away from GN
     - 15.1 nA
     -
     - kept
   * - One main and one sense follower a side
     - 23.2 nA, 27.2 nA settled
     - 30.0 nA
     - kept

A bootstrapped deep n-well and a capacitor between GN and GP were weighed in
the edited netlists above and gained little once the stack current was
raised, so neither was drawn. Two changes were tried on the threshold deck
with the extracted rectifier and dropped, since the first idle step moved by
under a tenth: the stack at 30 nA, and main followers of w=0.5 with sense
followers of l=3.6.

Results
-------

The benches below ran on the extracted rectifier and the extracted core
(signoff sim, one bench at a time). signoff run of the rectifier's own
configuration passed, with the band limit at 1.355, 1.233 and 1.472 MHz at
tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner and run
     - Value
   * - Threshold (row threshold_window)
     - tt, ss_cold, ff_hot
     - 2.741, 2.895, 3.026 mV
   * - Idle over I_th, nominal devices
     - tt, ss_cold, ff_hot
     - 0.118, 0.117, 0.134
   * - Threshold, 40 samples (rows threshold_window_samples, threshold_sigma)
     - tt
     - 2.317 to 3.453 mV, sigma over mean 0.073
   * - Idle over I_th, 40 samples (row idle_rect)
     - tt
     - 0.073 to 0.830, 7 of 40 over 0.25
   * - wake_6mv latency
     - tt, ss_cold, ff_hot
     - 19.5, 22.5, 18.8 us
   * - wake_5mv latency
     - tt
     - 24.9 us
   * - Least phase margin (row stability)
     - tt before the trunk change, ss_cold
     - 67.8, 61.4 degrees
   * - idle_noise over I_th, an estimate
     - tt
     - 0.115
   * - Least headroom (row headroom)
     - tt, and tt at 1.62 V
     - 166.5 and 166.4 mV
   * - listen_power
     - tt
     - 22.81 uW

The row idle_rect is missed. In the seven samples over 0.25 the settled idle
current is 2.0 to 5.4 nA, under 0.23 of I_th, but the first step after READY
reads 6.4 to 19.4 nA, and each of them needs 13 to 28 nA from the servo
(one sample beyond its 25 nA range). The servo nulls the sense followers in
the fast mode and the main followers as well once READY rises, so a mismatch
between the two moves the null at READY, and the slow servo takes some 14 us
a step to follow. The followers are now single devices of 1 um2 and 0.76 um2
in place of five and two units of 1 um2 and 1.7 um2, so that mismatch grew.
Larger followers at the same width over length, or a servo step that does
not move at READY, were not tried. This is still open.

The schematic rectifier idles at about 0.02 nA at tt, against 2.81 nA for
the extraction. The schematic draws XRN as one device of w=400 and the
extraction as 40 fingers of w=10, which the models bin differently, so the
rest current of the stack differs between the two.

Kept in the repository
----------------------

Neither drawing of the rectifier is kept. The first one needs the gain
mirror at l=8 for its band limit with the drawn wiring, and that shorter
mirror widens the offset at X1: with it and the servo of rect-servo-margin,
the full check over 40 samples at tt put the servo of two samples at -23.3
and -28.9 nA, whose first idle step after READY read 69 and 108 nA, so
idle_rect, threshold_window_samples and threshold_sigma were missed. The
redesign above misses idle_rect too. The rectifier keeps its schematic with
estimated wire loads, the gain mirror at l=15 and the wider servo, and its
drawing stands in the pending list. The last drawing and its configuration
are in the history at commit 623b085 (layout/fritone_rect.py,
signoff/fritone_rect.toml, benches/rect_ac.sp).
