Wide PMOS sources far under their ratio
=======================================

The first bias of the revised amplifier used single wide devices on the IB gate line: a
w=15 l=10 source for the 300 nA input bias, five more of them for the 1.5 uA cancel, and
w=8 l=10 feeds for 160 nA. rect_block at tt (schematic) gave 76 nA and 42 nA instead, so the
gain mirror was starved and the servo railed. At l=10 the kit's pfet_01v8 passes about 20 nA
for any width from 0.42 um to 2 um at the same gate voltage and only 43 nA at 8 um, so the
1 um diode units of IB do not scale to wide outputs. The amplifier now has its own gate line
(PA), a w=2 l=8 diode fed with 100 nA by four unit sinks of NREF, and every source on it is
the same unit: one feed a side, three for the input bias and fifteen for the cancel.
