Threshold bench slowed by the transconductor's fingers
======================================================

With the first drawing of fritone_gm in the channel, the threshold bench at tt
stopped at its 3 minute time-out while the machine ran other simulations. The
extraction lists every drawn finger as one device, 122 transistors against the
schematic's 7, and the tails alone gave 76 fingers of 2 um. Run alone in
ngspice, the bench's deck took 1 min 7 s with the schematic transconductor and
1 min 53 s with that extraction. The tails are now 19 fingers of 4 um each and
the IB diode one unit of 4 um, the same width per finger, so the mirror ratio
and the gate areas are unchanged. The extraction has 81 transistors, the same
deck takes 1 min 27 s, and the threshold bench ends in time (2.987 mV at tt).
The tail rows fell from four to three and the cell from 7458 to 5470 um2.
