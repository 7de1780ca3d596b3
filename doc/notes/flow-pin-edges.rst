Slow pin edges and the clock buffer in the routed sequencer
===========================================================

The SDC gives every input a 5 ns transition, the edge that the benches drive
through 1 kOhm. The first flow run finished with no routing or antenna
violation and positive slack at both corners, but its final report lists four
slew violators (the clock root buffer and the three input buffers) at 5 ns
against the cells' 1.5 ns limit. A port's transition is set by the driver
outside the macro and no buffer inside can shorten it, so these stay, and the
input buffers' delays are extrapolated from the Liberty tables. The transistor
benches simulate the real edges.

The resizer also removed the kit clock buffer that the RTL places on CLK32K
(RSZ-0026 in global placement), and clock tree synthesis put a clkbuf_8 at the
root in its place, so the flops still see a buffered edge. The routed netlist
therefore differs from the synthesised one that the transistor benches
simulate by that buffer and by the port buffers. Timing covers the routed one.
