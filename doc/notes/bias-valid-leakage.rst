Bias-valid buffer leakage at ff_hot
===================================

The first bias-valid detector drove VALID through an inverter of minimum
length (l = 0.15). The full run of the sign-off configuration then gave a
powered-down supply current of 26.2 nA at ff_hot (power_down, extracted core),
against 5.7 nA for the first cut. An .op of fritone_bias alone at ff_hot with
EN low put 21 nA of it in that inverter's PMOS, which leaks at zero Vgs with
2 V across it at 70 C. The buffer now has l = 0.5, like the other power-down
logic of the channel, and the block leaks 0.05 nA at the same point.
