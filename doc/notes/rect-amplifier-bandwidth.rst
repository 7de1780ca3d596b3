Band limit of the amplifier input
=================================

The band limit is the pole of X1, the gate capacitance of the six gain-mirror units against
the input diode's gm at 300 nA. The first sizing (nfet_01v8, w=0.42 l=15) gave 1.08 MHz at
tt and 1.01 MHz at ss_cold in rect_block (schematic), at the lower end of the 1 to 1.5 MHz
range. At l=13 it gave 1.20 to 1.33 MHz, but X1 sat at 0.82 to 0.86 V, which left the input
pins 66 to 89 mV over Vdsat at ff_hot. The mirror moved to nfet_01v8_lvt, which lowers X1 by
about 0.1 V and matches better for the area. At l=13 the pole reached 1.51 MHz at ff_hot,
and at l=15 it was 1.17 to 1.28 MHz. With the final bias units it is 1.15 MHz (ss_cold),
1.22 MHz (tt) and 1.27 MHz (ff_hot), with the gain at 500 kHz 0.43 to 0.62 dB under its
peak.
