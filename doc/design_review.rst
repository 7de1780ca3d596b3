=====================================
Fritone design review
=====================================

1 Findings on the plan
======================

The plan of the channel was broken by reviewers who had no part in it, working
by hand from the requirements and the kit's model cards. Each finding below
keeps its failing case, its severity, the change made and the test or run
that covers it. Results are from the full ``make check`` run named in the
README, with the biquad core extracted, unless the entry names a block bench.
Block benches are run while designing and are not part of CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test and result
   * - R1
     - The copies add k C1 to the damping term, so the plan's own pole
       equation gave Q of 1.12 to 1.16, and 0.95 with a current ratio of 10.
     - high
     - Sized from the full polynomial with the node capacitances, Cx and
       the conductance at m. The kit gave gm2 of 1.58 uS, so I2 is 2/3 of
       IB and g3e/gm2 is 12.2.
     - ``q`` 1.294 to 1.354 at every corner and 1.302 and 1.345 at the two
       crossings, extracted core. ``biquad_block`` prints the closed-form Q
       from measured gm1, gm2, gm3, Cx and the conductance at m beside the
       measured one (schematic, within 3%). The model bench's Q from the
       probed parameters is 1.320, 1.350 and 1.284 against the transistors'
       1.328, 1.356 and 1.296 at tt, ss_cold and ff_hot (extracted core).
   * - R2
     - Copy DC mismatch after the gain reached the rectifier near I_th, so
       about 15% of samples woke with no input.
     - high
     - Copies cross-connected, a servo nulls the DC of d, then the gain.
     - ``threshold`` prints idle_over_ith for 40 samples at tt, 0.089 to
       0.141 against 0.25 (row ``idle_rect``, settled reading). ``make
       records-idle-wakes`` runs the whole channel with no input for 260 us
       in each of the 40 samples at tt. The no-input runs of ``power_up``
       and ``noise_wakes`` give no flag at any corner.
   * - R3
     - Gain mirrors at 35 to 60 nA had their pole at 100 to 300 kHz, so
       nothing woke.
     - high
     - Two-stage class-A amplifier after the servo.
     - ``rect_block`` .ac in ``make crossings``: band limit 1.18 to 1.28 MHz
       and gain at 500 kHz within 0.6 dB of its peak at ss_cold and the three
       crossing corners.
   * - R4
     - The signal table left out beta and the copy loading, so A_th was
       3.7 to 4.4 mV and a 5 mV burst took 47 to 122 us.
     - high
     - Signal chain sized from the full expressions, then the threshold
       sink set on the whole channel.
     - ``threshold`` with nominal devices, 2.98 to 3.15 mV over the corners
       (row ``threshold_window``), and ``wake_5mv`` at tt, 24.8 us.
   * - R5
     - With a constant reference, weak-inversion gm moves 1.26 times from
       0 to 70 C, and the locked corners hide it.
     - high
     - IREF proportional to absolute temperature. Project rows at the
       crossings.
     - Rows ``f0_ss_hot`` and ``f0_ff_cold``, 435.2 and 548.8 kHz; ``q_ss_hot``
       and ``q_ff_cold``, 1.345 and 1.302 (extracted core).
   * - R6
     - With a 6 mV burst on from EN and EN just after an edge, WAKE came up
       to 110 us after EN. A bench with no input cannot show a valid flag.
     - high
     - enable_to_valid measured to a correct WAKE with the burst present.
     - ``power_up`` at every corner, worst 82.6 us at ss_cold. Its no-input
       runs, with EN just before an edge and on supply ramps, give no flag
       at any corner.
   * - R7
     - pfet_01v8 at 0.75 uA needs near 1 V of Vsg at ss_cold, leaving the
       tail 0.07 to 0.18 V at a 0.5 V common mode.
     - medium
     - Common mode 0.3 V. The pair is pfet_01v8 at W 120 um, because the lvt
       pair left only 30 mV at ff with 1.62 V.
     - ``headroom`` at ss_cold, 164 mV least. ``gm_block`` gives the pair
       0.32 V at ss_cold.
   * - R8
     - The copies drained into a PMOS diode and sat in triode, which
       corrupted the pick-off by 40 to 50%.
     - high
     - The copies drain into the rectifier's held input node, 1.02 to 1.10 V.
     - ``headroom`` at every corner, 145 to 167 mV least, and 150 mV at ff
       with 1.62 V and 70 C (row ``headroom_ff_low``). It counts M1, M2',
       every mirror and every cascode, and names the five lowest.
   * - R9
     - VDD - Vn is only 0.38 to 0.42 V at ss_cold, too little for a cascode.
     - medium
     - Node n is fed by one long PMOS.
     - ``headroom`` at ss_cold, met.
   * - R10
     - M3's current was the difference of three larger ones, so a 1% mirror
       error moved Q by 1.8%.
     - medium
     - No sink at T.
     - ``make records-q-samples``: biquad_ac over 40 mismatch samples at
       tt, extracted core, Q 1.285 to 1.364 and f0 466.2 to 499.5 kHz.
   * - R11
     - The reject tones started at EN and ran only 189 us after ready.
     - low
     - Tones start after ready and run 200 us past it.
     - ``reject_150k`` and ``reject_1m5`` print tone_after_ready_us, 200 us.
   * - R12
     - Cx of an lvt M2 (0.18 to 0.28 pF) cut Q to 1.02 to 1.14.
     - high
     - M2 is nfet_01v8 deep in weak inversion, in 2 um2 units (4 um2 a
       device in the revised core), with Cx kept in the sizing.
     - ``biquad_block`` prints Cx, 28.7 fF at tt on the revised core, and the
       conductance at m, which is 34% of gm2 (see the note on the
       conductance at m). ``q`` at every corner, met.
   * - R13
     - An lvt M2 with its body at VSS left M1 0.12 V of Vds at ss_cold.
     - high
     - M2 and its copies in isolated p-wells with the body at m, n2 = 1.
     - Row ``follower_vds``, least 266 mV at ss_cold. ``f0_ss_hot`` met.
   * - R14
     - A one-stage 1:25 mirror with 2% matching and a 2.5 MHz pole needed
       42 uW.
     - medium
     - The first cut had a two-stage amplifier with a gain of 25. The
       revised chain raises the band-pass gain instead and keeps a gain of
       5 in long 100 nA units.
     - ``listen_power`` 22.25 uW at tt. The revised chain has a one-stage
       amplifier with a gain of 5 (F1), and ``threshold_sigma`` is 4.8%.
   * - R15
     - C_int V_trip / I_th was 12.3 us at ss_cold, so WAKE came 85 us
       after EN.
     - medium
     - Detection budget taken at ss_cold. I_th is now 23.8 nA at tt, which
       makes the constant near 10 us.
     - ``power_up`` at ss_cold with the burst, 82.6 us. ``wake_6mv`` at every
       corner, worst 22.3 us at ss_cold.
   * - R16
     - Shot noise of the copies and of the amplifier's bias, rectified,
       is 0.25 to 0.55 of I_th, and no noiseless transient sees it.
     - medium
     - Band limit of 1.18 to 1.28 MHz at the amplifier's input, gain of 5,
       servo from one 25 nA unit (F1).
     - ``idle_noise``: 0.010 to 0.168 of I_th against 0.25, an estimate from
       .noise, after the repair of F1.

2 Second review
===============

A later reading of the plan and the specification found the case below. No
simulation was run for it, because its part is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test and result
   * - S1
     - The only configuration is of kind models, which runs no DRC, LVS or
       extraction, so a drawn core with an LVS fault, or with wiring that
       moves Q under 1.1, would still pass every row on the schematic.
     - high
     - The drawn core gets its own configuration of kind analog with f0 and
       Q as rows. Every whole-channel bench for an extracted row then takes
       the extracted core and fails if it is missing.
     - ``signoff/fritone_biquad.toml`` ends SIGNOFF PASS: no DRC error in
       either deck, an LVS match, core_f0 425.9 to 557.1 kHz and core_q
       1.294 to 1.354. Every whole-channel bench of the channel's
       configuration includes the Magic extraction of the core. Its planted
       layout fault (a p-well tapped to the other half's m) fails LVS.

3 Findings on the first cut
===========================

The first transistor cut was read netlist by netlist against its full run. The
revised channel answers each finding below. Results are from the full
``make check`` run named in the README, with the biquad core extracted from
its layout wherever a whole-channel bench runs, unless the entry names another
run. Every noise figure is an estimate from .noise, because ngspice's devices
make no noise in a transient.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test and result
   * - F1
     - 37.8 nA rms of noise reached the rectifier at tt against a 29 nA
       peak signal at threshold, 1.3 uV per root hertz at the input, so
       the channel would wake on its own noise while every noiseless
       transient passed.
     - high
     - Copy ratio near 1 with 4 um2 copies, Gm of 17.9 uS a side, an
       amplifier gain of 5 whose input pole is the 1 to 1.5 MHz band
       limit, a servo of plus or minus 25 nA from a PTAT unit.
     - ``idle_noise`` 0.060, 0.010 and 0.168 of I_th at tt, ss_cold and
       ff_hot against 0.25. Input-referred density at 500 kHz 191, 195 and
       201 nV per root hertz. ``noise_wakes``: no WAKE pulse in 335 us of
       noisy idle after ready at any corner (integrator peak 7.3 mV at
       ff_hot against a 330 mV trip). The same bench bounds the false-wake
       rate under 10^-27 per second (an estimate).
   * - F2
     - threshold_sigma met 0.12 by 0.001, and 2 of 40 samples left the
       threshold window.
     - high
     - Larger copies at k near 1, amplifier gain of 5 in long 100 nA
       units, threshold sink from two of eight 100 nA units.
     - ``threshold_sigma`` 0.059 over 40 samples at tt, so the 0.06
       stretch row is met too. Every sample lies in 2.67 to 3.53 mV. The
       bench prints each sample's band-pass gain, rectifier transfer and
       I_th, and the stepped-amplitude threshold beside the computed one.
   * - F3
     - hd2 was taken on the copy difference, which cancels the second
       harmonic of matched halves, so its 112.8 dB was the simulator's
       floor.
     - low
     - Each band-pass output is judged alone and the worse one is the
       figure.
     - ``hd2`` 14.1 dB at tt (15.4 dB at the other copy), extracted core,
       against the 40 dB stretch goal, which is missed. Each copy carries
       24 nA of DC and the 10 mV tone swings it by some 18 nA. Three
       attempts on modified schematic copies reached 13.9 to 19.9 dB, and
       the goal is out of reach within the power and matching rows.
   * - F4
     - The core halves and the servo can rest away from their operating
       point, and no bench ramped the supply with EN high.
     - medium
     - Start-up helper per half, servo clamp until ready, and the
       bias-valid level of R19.
     - ``startup``: no loop more than 50 mV from its settled level 50 us
       after a 1 us or a 100 us ramp, at every corner.

4 Review of the revised plan
============================

One more reading of the revised plan against the first cut's figures found
the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test and result
   * - R17
     - M2 in moderate inversion for matching leaves M1 about 0.05 V of Vds
       at ss_cold, and Q falls near 0.5.
     - high
     - M2 and its copies stay in weak inversion (gm/ID near 26) and match
       by area, with M3 on lvt devices to lower T and n.
     - Row ``follower_vds``: the headroom bench finds M1 of each half by
       its terminals in the extracted core, least Vds 266 mV at ss_cold
       and 297 mV at ff with 1.62 V and 70 C. ``q`` 1.29 to 1.35 at every
       corner and 1.30 and 1.35 at the two crossings.
   * - R18
     - With k near 1 the offset of d has a sigma of 4 to 5 nA, so a servo
       range of plus or minus 10 nA rails in some samples.
     - high
     - Servo range of plus or minus 25 nA from one 25 nA PTAT unit, later
       widened to about 58 nA by a tail of twice the width, since the
       offset at X1 measured 8.8 nA of sigma with the gain and
       copy-difference mirrors counted.
     - ``threshold`` prints each sample's servo output and its margin to
       both ends. ``idle_rect`` 0.083 to 0.235 of I_th over 40 samples at
       tt (signoff sim of threshold with 40 samples, Gm and core
       extracted).
   * - R19
     - With EN high through a supply ramp the flip-flops are never reset,
       so ready can rise on the first clock edge before the comparator is
       biased.
     - medium
     - fritone_bias gives a bias-valid level that needs both the mirrored
       current and the supply, and the sequencer's flip-flops stay cleared
       unless EN and bias-valid are both high.
     - ``power_up`` counts flags over ramps of 1 us and 100 us with EN
       high and no input: none at any corner. ``bias_block`` puts VALID's
       rise at 1.18, 1.34 and 1.10 V of supply at tt, ss_cold and ff_hot.
       The logic bench drops the bias-valid level with EN high, after
       ready and as a 100 ns glitch, and checks the clear and the new count
       of two edges: no failure on the RTL or the gates.
   * - R20
     - The signal table took beta as 0.5 and left out the band limit's
       loss, so A_th came to 4.1 mV at tt.
     - medium
     - Chain sized from the measured band-pass gain and rectifier
       transfer, threshold sink set on the whole channel.
     - ``threshold_window`` 2.98, 3.15 and 3.11 mV at tt, ss_cold and
       ff_hot. ``wake_5mv`` 24.8 us at tt, ``enable_to_valid`` at most
       82.6 us.

5 Findings on the built specification
=====================================

The built channel was run again from a clean clone, its netlists and the
drawn core read, and cases that its benches did not contain run at three
corners. Each finding below has its fix and its covering run. Results are
from the full ``make check`` run named in the README unless the entry names
a make target.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test and result
   * - F5
     - hd2 was taken at one copy (14.1 dB), whose common second harmonic
       reaches 40 dB only with some 18 times the copy DC, while the
       band-pass output is the difference d of the copies.
     - medium
     - The row is judged at d over 40 samples at tt, each copy's own
       figure printed beside it as the common term.
     - ``hd2`` with 40 samples: d 34.3 to 60.8 dB, 29 of 40 samples at 40 dB or more (make check with the drawn rectifier, which does not move the core's draws). Each copy's own figure is
       near 15 dB. The stretch row is unmet and stands in the pending
       list.
   * - F6
     - Only the core was drawn, so the rectifier's band limit, its servo
       and threshold mirrors and the Gm pair's symmetry rested on
       estimated wire loads.
     - high
     - fritone_gm and fritone_rect are drawn by their own scripts, each
       with a configuration of kind analog and one row on the block alone.
       The channel simulates the extracted Gm and core. The rectifier's
       class-AB stack is too slow on its extraction (GM carries 85 fF of
       p-well junction, pulled up by 10 nA), so the rectifier stays a
       schematic until it is mended.
     - ``signoff/fritone_gm.toml`` SIGNOFF PASS, gm_side 16.48 to 20.13 uS.
       A drawn rectifier passed its own configuration (band limit 1.09 to
       1.27 MHz, a planted layout fault caught by LVS) only with a shorter
       gain mirror, which missed idle_rect in 2 of 40 samples, and its
       extraction gave a threshold of 4.42 mV at tt (design notes on the
       rectifier's stack and servo margin). Not kept, open in the pending
       list.
   * - F7
     - f0 kept 6.5% of margin at ss_cold and 12% at ff_hot, and its spread
       over mismatch at the slow corner had not been run.
     - medium
     - C1 is 1.0 pF (22.5 um side) and C2 stays 1.1 pF, which centres the
       nominal f0 of ss_cold and ff_hot on the window's geometric centre.
     - ``make records-f0-samples``: least margin over the 40 samples at
       ss_cold and ff_hot 1.7% before (406.8 kHz at ss_cold) and 4.6%
       after (596.1 kHz at ff_hot). ``f0`` 436.4, 498.2 and 570.2 kHz, crossings 446.0 and 561.7 kHz.
   * - F9
     - The drawn core's halves differed: half p's copy carried 0.861 to
       0.870 of half n's at 500 kHz, because IB and VDD coupled unequally
       into the two halves' n and m.
     - high
     - The halves are drawn as mirror images about the axis, IB leaves on
       the axis and each half has its own VDD trunk.
     - ``copy_balance`` in ``signoff/fritone_biquad.toml``: 0.991 to 0.994 at
       tt, ss_cold and ff_hot (0.98 to 1.02). IB couples 0.5 and 4.3 fF to
       half p's n and m and 0.4 and 4.3 fF to half n's (was 6.0, 9.8, 1.0
       and 4.3 fF).
   * - F8
     - The model's wake latencies run 10 to 19% shorter than the
       transistors'.
     - medium
     - Not built yet.
     - None yet.

6 Review of the extension
=========================

The extension (the drawn macro and the listening modes) was read against the
landed netlists, flow settings and datasheet. Its findings R21 to R25 belong
to parts that are not built yet, so no run covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test and result
   * - R21
     - A window counter under the bias-valid clear never opens a window, or
       is cleared at every window's end, and a hold flop under EN alone can
       keep the channel on after a supply ramp.
     - high
     - Counter, decode and MODE synchroniser cleared by EN alone; ready
       stages and the hold flop unless EN and bias-valid.
     - Not built yet.
   * - R22
     - IREF drawn while the analog enable is low costs 0.9 uW at tt.
     - high
     - The analog enable leaves the macro as LISTEN, which the SoC's IREF
       sink follows.
     - Not built yet.
   * - R23
     - A window with ready on the second edge leaves 61 us of listening, too
       little for bursts near the threshold.
     - medium
     - Ready on the first edge after the window opens with bias-valid high.
     - Not built yet.
   * - R24
     - The stock flow buffers the sequencer's ports and draws metal5, so the
       macro's LVS fails.
     - high
     - DONT_BUFFER_PORTS, a project PDN on metal1 and metal4, the routed
       netlist simulated by every bench.
     - Not built yet.
   * - R25
     - The LEF leaves metal5 routable over the MIM plates.
     - medium
     - Metal5 obstructed over every analog block.
     - Not built yet.
