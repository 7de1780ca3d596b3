Servo too slow after power-up at ss_cold
========================================

power_up at ss_cold flagged WAKE at 41.8 us in its run without input. The cancel
sinks and the servo tail hang on the slow NREF line, so while the bias came up the
amplifier pushed current into Y and the fast servo drove S to 8 mV. When the core had
settled at 38 us, S had to climb 0.64 V at 55 to 75 mV/us, and the integrator was
released at 40.52 us with S still 0.5 V short. That slew is set by the current the sense
outputs can put into the servo capacitor, a fifth of the conveyor's 2.2 uA sink range,
so a harder servo tail would not have shortened it. While READY is low the main
followers are now cut off rather than dumped, which gives the sense followers the whole
signed current and doubles the slew, and a clamp that works only then keeps the servo
capacitor within 0.2 V of SR. The bypass current of XCA is switched off in the fast mode
so that Y and the servo's null stay put across the READY edge, and a 110 kOhm resistor
in series with the capacitor keeps the fast loop at 56 degrees of phase margin or more.
