Bias-valid level on a supply ramp
=================================

A detector that only compared the PMOS and NMOS master currents raised VALID
at 0.95 V of supply at tt, 1.01 V at ss_cold and 0.86 V at ff_hot on a 100 us
ramp with EN high, because both mirrors keep their ratio deep in weak
inversion. A supply leg was added: seven long PMOS in series, on while EN is
high, against a 25 nA sink on the NMOS master's gate. VALID then needs both
legs, and bias_block puts its rise at 1.18 V (tt), 1.34 V (ss_cold) and
1.10 V (ff_hot) of supply on the same ramp (schematic). That is somewhat
under the 1.4 V that the architecture, Section 5, gives as a round figure.
Ready still comes two clock edges, at least 30 us, after VALID, and the
startup and power_up benches see no stuck loop and no flag on either ramp.
