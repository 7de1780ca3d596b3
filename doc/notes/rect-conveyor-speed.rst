Rectifier conveyor too slow for 500 kHz
=======================================

With the class-AB replica diodes 30 um wide and driven directly by the conveyor amplifier, rect_block gave a mean
RO current of 12 nA at 2.3 nA of input instead of 29 nA, and the conveyor input swung 130 mV, so most of the signal
went into the output conductance of the cancel sink. The replica gates loaded the amplifier nodes GN and GP and
put its unity gain near 300 kHz. The replica diodes now have their bodies at their sources, so their gate
capacitance is bootstrapped by the stack, and the amplifier transistor carries 130 nA of which only 10 nA runs
through the stack. The mean RO current at 2.3 nA of input is now 0.5 to 2% below I_th at tt, ss_cold and ff_hot.
