Model driven with the opposite input
====================================

The first model deck took its input sources from the threshold deck, whose AC sources are
written from the source node to the resistor node, so their small signal enters inverted. The
model's copy difference then lay 178 degrees from the transistors' at 500 kHz (tt), with the
same magnitude within the gain error of the time. The threshold deck reads only magnitudes
and is not affected. The model deck now writes its AC sources from the resistor node, and the
model's phase follows the transistors' in the same run.
