Biquad feed current set by finger width
=======================================

The feed of m, sized as 80 fingers of 2 um at l = 2 in a plain ngspice deck, carried 2.09 uA there but 2.83 uA in
biquad_block through signoff (schematic, tt), and the core drew 5.8 uA against its 4.6 uA budget. signoff runs
ngspice with ngbehavior=hsa, in which a device with nf fingers is modelled as fingers of W/nf each, so the
narrow-width rise of the PMOS current per square (about 1.35 here) applies to every 2 um finger. The sizing deck
without that mode had treated the feed as one 160 um wide device. Every mirror device is now sized through signoff,
and the feed is 26 fingers of 2 um at l = 1 (2.1 uA at tt).
