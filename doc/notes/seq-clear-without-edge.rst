Sequencer clear held from time zero
===================================

The first run of the logic bench on the RTL counted 152 failures, all in its
first three clock periods: READY and WAKE were unknown while EN and the
bias-valid level were low. The same bench on the gate netlist passed. The bench
declared EN and VALID with an initial value of 0, so the RTL's
``always_ff @(posedge clock or negedge run)`` never saw a falling edge of its
clear and left both flops unknown until the first clock edge. The kit's flop
model clears on the level, so the gates did not show it. The silicon clears on
the level too, so the RTL stays as it is. Every pin of the benches now starts
unknown and is driven at 1 ns, as a pin is at power-up, and both runs passed
with 20214 checks and no failure. The reset test keeps its pins unknown until
each case drives them, and fails when an output is still unknown after the
clear.
