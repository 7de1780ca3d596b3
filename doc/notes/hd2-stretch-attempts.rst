Second harmonic stretch goal out of reach
=========================================

The stretch goal asks for the second harmonic at one band-pass output to lie
40 dB under the carrier for a 10 mV tone. With the revised core a single copy
gives 13.3 dB at tt (signoff sim of hd2 at tt, schematic core), and the
extracted core gives 14.1 dB in the full run.

At 10 mV each copy carries 17.9 nA peak at 500 kHz on 24.1 nA of DC, a
modulation of 74%, and its second harmonic is 3.9 nA. The weak-inversion
loop compresses at this level: the fundamental hardly follows the Gm (see
the second attempt). The second harmonic of an exponential device driven
this hard is roughly a quarter of its modulation, so 40 dB needs a
modulation near 4%, or some 18 times the DC in M2 and its copies for the
same signal.

Three attempts were simulated on modified copies of the schematic (hd2 at
tt, schematic core, fundamental and second harmonic of one copy from the
bench's waveform). None of them is kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Copy DC (nA)
     - Fundamental (nA)
     - Second harmonic (dB)
   * - Design as it stands
     - 24.1
     - 17.9
     - 13.3
   * - Degeneration resistor 8 times longer
     - 24.1
     - 16.7
     - 13.9
   * - I2 doubled, C1 and C2 doubled
     - 47.8
     - 18.7
     - 19.9
   * - I2 four times, C1 and C2 four times
     - 90.4
     - 11.4
     - 18.5

Raising I2 lowers the modulation, but gm2 rises with it, and holding f0
and Q needs C1, C2 and gm3 to scale too. At 18 times the DC that means some
30 pF for each of the four capacitors (about 60,000 um2 of MIM, eight times
the drawn core) and near 40 uA of I3 in each half, which alone exceeds the
35 uW listening budget. Lowering the signal instead, by a smaller Gm or
copy ratio, leaves the 4 to 5 nA sigma of the copy-difference offset and
the front end's noise against a signal 18 times smaller, so the
threshold-sigma and idle-noise rows would fail. The stretch goal is
therefore out of reach within the power and matching rows, and the best
figure, 14.1 dB with the extracted core, stays listed.

The row now judges d, the difference of the matched copies, over 40
fixed-seed mismatch samples at tt. Each copy's own second harmonic is common
to the halves, and d keeps only the part that differs between them. With
opposite fundamentals of amplitude A and common second harmonics h, d holds
2A against the difference of the two h, so its rejection is the copy's figure
plus 6 dB plus the ratio of h to that difference. At a copy figure near 15 dB
the halves' second harmonics must agree within about 11% for 40 dB on d.

The hd2 bench starts from the channel's operating point, with EN and ready
held high, and reads the ten periods from 10 us to 30 us at steps of 10 ns.
On four samples it gave the same figures within 0.01 dB as a run of 50 us at
5 ns steps read from 10 us. The run of 40 samples on the mirrored core (signoff
sim of hd2 at tt with 40 samples, extracted core) gave the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Median
     - Most
   * - hd2_rejection_db, d (dB)
     - 32.7
     - 41.9
     - 65.4
   * - hd2_common_db, worse copy (dB)
     - 14.8
     - 15.3
     - 16.1

25 of the 40 samples reach 40 dB. The nominal core gives 52.6 dB on d
(hd2_sweep at tt, amp=10m), so the spread comes from the mismatch of the
halves, whose second harmonics differ by about a quarter in the worst
sample. The copy figure cannot rise within the power budget, as shown above.
Larger M2 and copy units would match better, but their gate-source
capacitance bridges n and m and lowers Q. The row stays unmet, with 32.7 dB
as its best least figure.
