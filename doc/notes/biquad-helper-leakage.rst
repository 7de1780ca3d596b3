Biquad start-up helper leakage at ff_hot
========================================

With the diode-connected helper at l = 0.35, biquad_block at ff_hot with 1.62 V showed I2 through M2 of 63.5 nA against 85 nA from the PMOS source.
The helper leaked 21.5 nA from n to m at Vsg = 0, which cut gm2 from 1.68 uS to 1.35 uS and moved Q to 1.54.
The cause is drain-induced barrier lowering of the short lvt device with 0.4 V across it at 70 C.
The helper is now w = 4, l = 2, and leaks 0.06 nA at the same corner.
The longer device charges n more slowly in the subthreshold tail, and start-up at ss_cold is 16 us against 13 us before.
