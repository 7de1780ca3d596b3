Biquad PMOS mirror ratio and device width
=========================================

A feed of w = 35, l = 1 mirrored from an IB diode of w = 2, l = 1 gave 0.9 uA at tt instead of the expected 1.75 uA.
pfet_01v8 has a strong narrow-width effect in weak and moderate inversion.
At Vsg = 1.05 V and l = 1, a 2 um wide device carries 1.8 times the current per square of a 35 um wide one, and the factor moves from 1.6 to 2.0 over the corners.
Every mirror device now uses the same 2 um finger width.
The IB diode and the I2 sources are units of w = 2, l = 4, and the feed is w = 18, l = 1 in nine fingers.
The remaining length difference between the feed and the diode shifts the feed by about 2% over the corners.
