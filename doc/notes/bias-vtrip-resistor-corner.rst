Comparator reference against the resistor corner
================================================

VTRIP was the 200 nA PTAT reference current in 1.5 MOhm of res_high_po. The
locked corners pair high resistance with cold and low resistance with hot,
so the two drifts cancelled there, but at the crossings of the ranges
bias_block gave 0.22 V at ss with low passives and 0.41 V at ff with high
passives (make crossings, schematic), outside the 0.25 to 0.35 V of its
crossings row.

VTRIP is now VDD / 6 from six equal res_high_po units of 750 kOhm, switched
off with EN by a PMOS at the top. The ratio of matched units does not follow
the resistor corner, and the supply moves it by 10% at most. bias_block gives
0.268 to 0.329 V over tt, ss_cold, ff_hot and the three crossing corners
(signoff sim of the crossings configuration, schematic). The divider draws
400 nA at 1.8 V, 200 nA more than the mirror leg it replaces. With the
extracted core, listen_power is 22.25 uW at tt, power_down 5.4 nA at ff_hot,
wake_6mv 16.8 to 21.7 us and headroom_ff_low 117.9 mV (signoff sim at the
locked corners). The headroom bench lists the divider's switch with the
devices that work in triode by design.
