Amplifier droop through the cancel gate line
============================================

With full wire loads, rect_block at tt and ss_cold showed the amplifier's gain at 500 kHz 1.0 dB under its
low-frequency value although the bandwidth was 1.9 to 2.0 MHz. The servo pair took its reference from the gate
line of the 25 cancel devices, whose gate-drain capacitance carries the rectifier input swing onto that line, so a
slow path ran from the rectifier input back into the first stage. The pair now has its own 20 nA reference
diode, and the gain at 500 kHz is within 0.14 dB of its peak at all three corners.
