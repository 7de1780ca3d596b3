Bias settling slowed by mirror area
===================================

The first fritone_bias gave each output two 80 um^2 NMOS units and the NMOS
master four. bias_block then took 16 us after EN to bring IB_GM within 1%,
because the 200 nA master leg had to charge about 8 pF of gate on the
ngate line. Each output is now one unit and the master two, which halves
that load. Settling is 9.4 to 11.8 us over the corners. Most of what is left
comes from the IREF line, which must pull 560 um^2 of PMOS gate down by 1.1 V
before the cascode line and ngate can rise.
