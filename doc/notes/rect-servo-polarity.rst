Servo pushing the wrong way
===========================

With the single-stage amplifier in place, rect_block at tt (schematic) idled at 87 nA of RO
current with the servo output at its full 24.4 nA and the servo node at VSS. The first cut
had two inverting mirrors between X1 and the rectifier input, and the revised one has one,
so the servo's correction at X1 now moved the rectifier input the other way. The drains of
the servo pair are swapped (XSA into X1, XSB into the mirror diode), which keeps the sense of
the servo node and the start-up clamp as they were. The idle RO current fell to 0.06 nA.
