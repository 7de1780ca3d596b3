Model parameters probed one half at a time
==========================================

The first model bench injected its probe current into T, n and m of one biquad half while the
other half rested. At tt (model bench, extracted core) it measured a conductance from m to VSS
of 79% of gm2, where biquad_block reads 11.5% for the feed and the copies from the devices
(schematic), and the model's Q came out at 1.16 against the transistors' 1.33, with f0
within 2.8%.
The halves share the IB line. A probe on m of one half moves IB through the feed's
gate-drain capacitance, and the feed's 60 uS of transconductance turns that into a current
back into m, a path that cancels when the halves swing in opposition as they do in operation.
The probes now drive both halves at once, into half p and out of half n, and the fit reads
the differential half. The conductance at m fell to 12% of gm2 (the feed and the copies'
output conductance, with gds1 kept apart), and the model's Q reached 1.311 against 1.328.
