Biquad start-up helper conducting in operation
==============================================

The first cut of fritone_biquad gave f0 = 292 kHz and Q = 0.28 in biquad_block at tt.
The start-up PMOS (pfet_01v8_lvt) ran from m to n with its gate at T.
In operation n sits above m, so n acted as the helper's source, and Vn - VT (about 0.65 V) turned it on.
All of I2 flowed through the helper instead of M2, which was left with no current and no gm2.
The helper is now diode-connected, with its gate and drain at n and its source at m.
Its Vsg is then zero whenever n is above m, and it conducts only at power-up while m is more than a threshold above n.
