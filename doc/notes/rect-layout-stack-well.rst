Rectifier transfer of the drawn class-AB stack
==============================================

The extracted rectifier delivers less than half the rectified current of its
schematic. A copy of the rect_block deck without its device probes, driven
with 5.2 nA peak at 500 kHz at tt, gave 10.4 nA of RO current with the
extraction, 24.9 nA with its wiring capacitance removed and 25.2 nA for the
schematic. On the whole channel at tt with nominal devices, a copy of the
threshold deck without its servo probes gave a threshold of 4.42 mV with the
extracted rectifier, above the window's 3.8 mV. The threshold bench itself
gave 2.839 mV with the schematic rectifier (gain mirror at l=8, no wire
loads). wake_6mv at tt gave 39.25 us with the extracted rectifier against
17.48 us with the schematic one.

The stack's midpoint GM carries 85 fF to VDD in the extraction. That is the
junction of the isolated p-well of XRN (about 600 um2) with its deep n-well,
which the schematic does not hold. GN adds about 33 fF that does not move
with GM, and Y carries 150 fF. The stack is pulled up by the 10 nA of XPA, so
GN and GM cannot follow the conveyor within a period at 500 kHz. Removing the
GM capacitance from the extracted netlist raised the RO current to 16.9 nA,
and removing that of GN and GM together to 22.7 nA.

Four changes were tried and dropped. Tying the deep n-well ring to GM moved
the load to GM's junction with the substrate (113 fF). XRN and the NMOS
followers with their bodies at VSS gave 9.9 nA in the schematic and four
times the idle current. XRN at w=300 l=0.5, with a third of the well area,
gave 13.3 nA in the extracted netlist with the well capacitance scaled to
it. Keeping the buses off the deep n-well ring changed nothing. The stack
needs a faster pull-up, or a bias that does not hang on GM, and the idle
current has to be held while it changes. This is still open.
