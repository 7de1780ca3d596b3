Unequal halves in the drawn core
================================

The first drawing of the core ran every metal2 bus across the whole cell to
metal3 trunks at its two edges. The trunks of half p, and IB with them, stood
on the left, and those of half n, and VDD with them, on the right. The devices
extracted identical, but the wiring did not. IB is the gate line of both
halves' feeds, whose transconductance is some twenty times that of its diode,
so a signal coupled into IB from one half's n and m returns into the m node of
both halves. In core_ac (.ac, extracted core) half p's copy carried
0.861 to 0.870 of half n's current at 500 kHz.

The core is now drawn so that each half's wiring mirrors the other's about
the vertical axis. The PMOS rows, the upper well row and the follower row
carry each half's n, m and copy on split tracks, one half left of the axis and
the other right of it on the same track. The lower well row, whose wells sit
on the far side of their halves' trunks, keeps whole-width tracks in an order
that reads the same turned end for end with the halves swapped. IB stays
within the PMOS rows, with its diode bus in the middle where no split track
reaches, and leaves the cell at the top on the axis. Each half's trunks stand
on its own side in mirrored order, with a VDD trunk on each side.

The extracted coupling of IB and VDD to each half's n and m is given below,
from the Magic extraction of each drawing (signoff extract).

.. list-table::
   :header-rows: 1

   * - Coupling (fF)
     - n, half p
     - m, half p
     - n, half n
     - m, half n
   * - IB, first drawing
     - 6.0
     - 9.8
     - 1.0
     - 4.3
   * - IB, mirrored drawing
     - 0.5
     - 4.3
     - 0.4
     - 4.3
   * - VDD, first drawing
     - 7.9
     - 22.9
     - 21.5
     - 24.3
   * - VDD, mirrored drawing
     - 22.8
     - 24.5
     - 21.6
     - 23.7

The 4.3 fF that remains between IB and each m is equal in the two halves and
lies within the PMOS rows, the only place that IB now reaches. The copy ratio at 500 kHz, the figure of the project's
balance row, is given below from signoff sim of core_ac at each corner. The
mirrored drawing carries the smaller C1 of the centred f0 (22.5 um side).

.. list-table::
   :header-rows: 1

   * - Drawing
     - tt
     - ss_cold
     - ff_hot
   * - First drawing, ratio
     - 0.861
     - 0.870
     - 0.869
   * - First drawing, degrees off opposition
     - -1.47
     - +0.59
     - -3.71
   * - Mirrored drawing, ratio
     - 0.992
     - 0.991
     - 0.993
   * - Mirrored drawing, degrees off opposition
     - -0.34
     - -0.18
     - -0.48

A trial order of the lower well row put each half's m at the bottom of the
stack and the copy bus of half n beside half n's m. It raised Q by 0.03, but
the copy ratio fell back to 0.980 to 0.982, because the copy of half n then
coupled 12.2 fF to its own m against 8.2 fF in half p. Any capacitance from a
copy bus to n or m adds its current straight to the copy's output, so the
copy buses are kept away from n and m wherever the halves differ. The order
kept leaves 1.4 fF more between n and m in half p than in half n, from the
stubs of the lower right well that cross the tracks of its own n.

The second harmonic of d at 10 mV with nominal devices (signoff sim of
hd2_sweep at tt, amp=10m, extracted core) rose from 31.7 dB on the first
drawing to 52.6 dB on the mirrored one.
