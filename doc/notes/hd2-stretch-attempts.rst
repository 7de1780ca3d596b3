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
