Biquad start-up slower than 20 us at ss_cold
============================================

The first revision of the core took 35.5 us in the start-up run of biquad_block at ss_cold (schematic), against
20 us. Two causes added up. The feed of m was 60 fingers at l = 2, and the 100 nA from IB had to pull about
4 pF of PMOS gate down from VDD before any mirror conducted, which took 11 us. The PMOS start-up helper (lvt,
diode from m to n, body at VDD) then stalled at n = 1.1 V, where its Vsg fell to its threshold, and I2 (30 nA)
charged the last 0.31 V of node n alone at about 20 mV per us.

The attempts, all in biquad_block at ss_cold on the schematic, gave the start-up times below.

=================================================================  ==========
Change                                                             Start-up
=================================================================  ==========
first revision (feed l = 2, PMOS helper w = 4, l = 2)              35.5 us
feed at l = 1, 22 fingers                                          24.7 us
PMOS helper w = 16, l = 2                                          23.2 us
PMOS helper w = 40, l = 2                                          21.9 us
PMOS helper w = 8, l = 1                                           21.9 us
M3 as nfet_01v8_lvt, PMOS helper w = 4, l = 2                      18.1 us
M3 lvt, NMOS lvt helper with its body at m                         11.4 us
as above, feed at l = 1.5 in 46 fingers                            16.5 us
as above, feed at l = 1 in 26 fingers, I2 of 28.6 nA               11.8 us
M3 lvt 2 x 4, feed 30 fingers at l = 1, I2 of 25 nA (final)        13.8 us
=================================================================  ==========

A wider PMOS helper cannot help much, because VDD - Vn at the operating point is only 0.21 V at ss_cold and the
helper's Vsg can never exceed it. The lvt M3 lowers T and n by about 0.1 V. The helper is now an nfet_01v8_lvt
diode from m to n placed in the M2 well, so its body is at m. While the feed holds m above n its body junction is
forward-biased, which lowers its threshold, and it brings n to within 0.1 V of the operating point in about 2 us.
In operation m is 0.44 V below n, the device sits at Vgs = 0 and leaks 0.008 nA at ff_hot. The final core starts
in 8.7 us at tt, 13.8 us at ss_cold and 6.8 us at ff_hot, of which about 4 us is the IB line slewing from VDD.
