Sequencer flop racing on a slow clock edge
==========================================

wake_6mv at ff_hot flagged WAKE at 25.9 us, before the burst and before ready
was due. READY rose at 25.26 us, in the middle of CLK32K's falling edge. The
pin is driven through 1 kOhm with 5 ns edges, far slower than the 1.5 ns
transition a dfrtp clock pin is characterised for. During that slow fall both
latches of the ready flop were transparent for a moment, and the 1 on its D
input raced through to Q. The sequencer now takes CLK32K through a
sky130_fd_sc_hd__clkbuf_2 before the flops. With it READY rises on the second
rising edge at 40.52 us at ff_hot, and the same run with 1 ns clock edges gave
the same time.
