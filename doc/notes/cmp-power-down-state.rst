Comparator state with no bias
=============================

With IB at zero, the first fritone_cmp drove its power-down clamps from a
node pulled down by a leaker (nfet_01v8_lvt with its gate at VSS) and pulled
up by a mirror unit. In cmp_block at tt the node settled at 0.79 V and the
block drew 5.6 uA, because the leaker's current was no larger than the
simulator's gmin conductances. The clamp now comes from a PMOS mirror unit
that pulls a node high while bias flows. When the bias line sits at VDD, a
three-device NMOS stack whose top gate is the bias line pulls the node low.
With bias present, that stack sees at most 1 V across three thresholds and
passes under 1 nA. The same run showed 21 nA at ff_hot through the
minimum-length output inverter, so every logic device in the block now has
L = 0.5 um.
