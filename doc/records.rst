================
Fritone records
================

1 Records
=========

The datasheet's curves come from records that are too long for CI. Each
record is a make target that runs its benches into a folder of its own under
``build/signoff/``, then writes a small CSV file in ``doc/records/``. The first
line of every record gives the command that made it and the netlist it ran
on. A run that failed, or a burst that never woke the channel, is a row of its
own with the reason in the last column, so a gap in a curve always has its
cause beside it. ``make plots`` turns the records into the figures of this
document, and no record is part of ``make check``.

The transistor records below ran on the channel netlist with the biquad core
extracted from its layout and the other blocks as schematics with estimated
wire loads. The run times are those of one run with two cores.

.. list-table::
   :header-rows: 1

   * - Target
     - Record
     - Runs
     - Time
   * - ``make records-bandpass``
     - ``bandpass.csv``, ``bandpass_summary.csv``
     - biquad_ac at tt, ss_cold and ff_hot
     - 11 s
   * - ``make records-wake``
     - ``wake_latency.csv``
     - wake_sweep at tt, 3 to 20 mV
     - 2 min 52 s
   * - ``make records-threshold``
     - ``threshold_samples.csv``
     - threshold at tt, 40 mismatch samples
     - 6 min 26 s
   * - ``make records-linearity``
     - ``linearity.csv``
     - hd2_sweep at tt, 2 to 20 mV
     - 1 min 6 s

The configuration ``signoff/records/fritone_records.toml`` includes the
sign-off configuration and adds the two benches that take an amplitude
(``--at amp=...``).

2 Band-pass response
====================

The response runs from the differential input, driven through 50 kOhm per
side, to the copy difference d at the rectifier's input. Its centre frequency,
Q and peak gain at each corner are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 (kHz)
     - Q
     - Peak gain (uA/V)
   * - tt, 1.8 V, 27 C
     - 486.4
     - 1.327
     - 3.558
   * - ss_cold, 1.62 V, 0 C
     - 425.9
     - 1.354
     - 3.386
   * - ff_hot, 1.98 V, 70 C
     - 557.1
     - 1.294
     - 3.851

.. image:: bandpass.png

3 Wake latency
==============

The wake_sweep bench is wake_5mv with the burst's amplitude as a parameter and
the burst held for 200 us instead of 100 us, so that amplitudes just above the
threshold still show their latency. The latency is measured from the start of
the burst, 9.5 us after ready, to the rise of WAKE. The table lists the
latency at each amplitude at tt.

.. list-table::
   :header-rows: 1

   * - Amplitude (mV)
     - Latency (us)
   * - 3
     - no wake within 200 us
   * - 3.5
     - 62.85
   * - 4
     - 38.68
   * - 5
     - 24.51
   * - 6
     - 18.88
   * - 8
     - 13.67
   * - 12
     - 9.70
   * - 20
     - 6.99

.. image:: wake_latency.png

4 Threshold distribution
========================

The threshold bench computes each mismatch sample's threshold from its
band-pass gain, its rectifier transfer and its threshold current. Over the 40
fixed-seed samples at tt the mean is 2.93 mV, the sigma 4.8% of the mean, and
the samples lie between 2.53 and 3.22 mV.

.. image:: threshold_histogram.png

5 Second harmonic
=================

The hd2_sweep bench is the hd2 bench with the tone's amplitude as a parameter.
The second harmonic is judged on each band-pass copy current alone and on
their difference. The model's halves are linear, so this record is taken on
the transistors. The rejection at tt is given below.

.. list-table::
   :header-rows: 1

   * - Amplitude (mV)
     - BPP (dB)
     - BPN (dB)
     - Difference d (dB)
   * - 2
     - 29.2
     - 27.8
     - 44.5
   * - 5
     - 21.3
     - 19.9
     - 36.8
   * - 10
     - 15.4
     - 14.1
     - 31.7
   * - 15
     - 12.2
     - 11.0
     - 29.4
   * - 20
     - 10.0
     - 9.0
     - 28.0

The rejection falls by about 6 dB for each doubling of the amplitude, as a
second-order product does. The difference does not cancel the harmonic fully,
because the two extracted halves are not identical.

.. image:: linearity.png
