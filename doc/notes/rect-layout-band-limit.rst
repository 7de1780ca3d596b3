Band limit of the drawn rectifier path
======================================

The first drawing of fritone_rect centred every row and ran every bus to
trunks at the two sides of the cell. Its extraction put the band limit at
0.35 MHz at tt (rect_ac, extracted) against 1.37 MHz for the schematic
without wire loads. X1 carried 177 fF of wiring, BPP and BPN about 100 fF
each, and the pins coupled a few fF each to GP and FP of the conveyor, which
swing far more than the pins, so the copy difference dipped near 250 kHz.

The rows now end at the same place on the right, where the trunks of the
signal nets lie, and the bias lines and the two capacitors are on the left.
The buses of X1, NI, BPP, BPN, Y, GN, GP, KN, KP and SZ have a spare track
on either side. That gave 0.87 MHz at tt with the gain mirror shortened to
l=12. The copy-difference pins then moved into one row with their feeds,
beside the gain mirror and its copy mirror, and BPP and BPN are labelled at
that row instead of running to the cell's lower edge. X1 then carried 60 fF
and the pins 25 to 32 fF.

The gain mirror's units were shortened further, which raises the input
diode's gm and lowers the gate capacitance. With the final floorplan, l=10
gave 1.04 MHz at tt and 0.96 MHz at ss_cold, so l=8 was kept. The
configuration of the block then gave 1.181, 1.086 and 1.264 MHz at tt,
ss_cold and ff_hot (signoff run, extracted), with the gain at 500 kHz 0.49
to 0.76 dB under its peak. The shorter units halve the gate area of the gain
mirror, so its ratio matches worse. The 40-sample threshold run has not been
repeated on them.
