Rectifier servo out of range
============================

In the first operating point of rect_block at tt the servo integrator S sat at VDD and 340 nA of DC flowed into
the rectifier with no input. The cancel sink and its reference diode had widths of 10 um and 0.5 um, and the
narrow-width shift of the threshold made the sink 28% stronger than the 2 uA output bias, far beyond the servo's
range. Every mirror was then built from identical unit devices, which removed the systematic part. Five mismatch
samples later showed one sample idling at 15 nA: with 8% ratio sigma per amplifier stage, the random offset at the
rectifier input is near 300 nA, against a servo range of about 150 nA when the correction went into the second
stage. The correction now enters the first stage input (X1), where the 95 nA tail covers about 2 uA at the
rectifier input, and all five samples idle at 2.4 to 3.3 nA.
