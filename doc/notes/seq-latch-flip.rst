Sequencer latch flipping between clock edges
============================================

wake_6mv at ff_hot flagged WAKE at 25.9 us, before the burst and before ready
was due. READY rose at 25.26 us, while CLK32K fell through mid-rail. The first
reading blamed the pin's 5 ns edge, far slower than the 1.5 ns transition the
flops are characterised for, and a clock buffer was put ahead of the flops.
The flag came back in a later run. Probing the ready flop showed its master
storage node falling from 1.98 V to 0.33 V within one 0.27 ns time step, with
the flop's own clock steady high and its keeper on, so nothing in the circuit
drove it. With Gear integration (method=gear), which every simulation of the
project now uses, READY rises on the second clock edge at 40.52 us. A later
variant of the rectifier that hung a 20 um device on READY showed the same
flip at ff_hot under Gear integration, so whether the flip is numerical or
coupled in through the flop's load is not settled. That device was moved to
the rectifier's local inverted READY, and the current netlist raises READY at
40.52 us at every corner. The clock buffer stays, because the flops should
still not see the pin's slow edges.

The flip came back in the no-input record of 40 mismatch samples at tt
(make records-idle-wakes, reltol 1e-4). In sample 1 READY rose at 25.26 us,
on the falling clock edge after the first rising one, so the integrator was
released while the servo was still settling, reached VTRIP and gave one WAKE
pulse from 36.9 to about 52 us. The same deck run again with reltol 1e-5, or
with reltol 1e-4 and a 1 ns step limit, raises READY on the second rising
edge at 40.52 us and gives no WAKE, so the flip is taken to be numerical. Every
simulation of the project now runs with reltol 1e-5. wake_6mv and power_up
at ff_hot took 1 min 39 s together with two threads, and gave 17.31 us and
77.34 us with no spurious flag.
