Amplifier gain matching
=======================

Five fixed-seed mismatch samples of rect_block at tt give an amplifier gain of 22.5 to 27.8 (sigma near 9% of the
mean) and a mean RO current at 2.3 nA of input of 24.6 to 29.6 nA. Each stage is a unit mirror of 1 to 2.25 um2
per device at gm/ID of 12 to 15, which gives about 6 to 8% of ratio sigma per stage, and the input mirror adds
about 3%. Reaching 3% would need roughly ten times the gate area at the same gm/ID, and the first-stage pole
near 5 MHz then falls below the 1.5 MHz bandwidth floor unless the stage current rises about tenfold. This is
still open: it needs either a larger current budget for the amplifier or a gain that the threshold budget does not
count at 3%.
