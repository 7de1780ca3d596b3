Servo range against the amplifier's own offset
==============================================

The servo's output spans plus or minus 25 nA at the amplifier input. In the first 40-sample
threshold run at tt (schematic) with the revised core, the servo's output ranged from -13.8
to +21.5 nA and one sample ended 2.2 nA from the rail, where the idle rectified current
reached 35 nA. rect_block over 12 samples, with ideal copies, gave a sigma of 7.4 nA from the
rectifier path alone. The class-A bias is the cause: the gain mirror's ratio error on its
300 nA input bias, the mismatch between the three bias units and the fifteen cancel units,
and the 200 nA feeds with the copy-difference mirror at 170 nA each add a few nA. For a fixed
band-limit pole the gain mirror's share stays near 4 nA whatever its current, because a
smaller bias allows smaller devices that match worse.

The feeds were cut to 100 nA (70 nA through the pins) and the amplifier line was built from
larger units, which brought rect_block to a sigma of 6.1 nA over 12 samples.
With the newest core and 2 of 8 threshold units, 40 samples at tt (threshold bench,
schematic) put the servo's output between -17.0 and +17.2 nA with a sigma of 7.1 nA, so the
least margin to a rail was 6.0 nA and every sample idled under 1.6 nA. The range is 3.5
sigma of the offset, against the 5 sigma that the architecture assumed for the copies alone.

Feeds of 60 nA from the IB units (30 nA through the pins) with a shorter copy-difference
mirror (w=0.42 l=6) would have cut the feed and mirror offsets by about a third, but
rect_block put the band limit at 1.00 MHz at ss_cold, because the mirror's pole fell with its
current, and the pins sat at 0.97 V at ff_hot, which takes headroom from the biquad's copies.
It was not kept.
