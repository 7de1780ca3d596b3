Rectifier follower in triode at ss_cold
=======================================

At ss_cold a 4 nA input gave 29 nA of mean RO current against 48 nA at tt. The NMOS follower of the negative half
had its drain on a pfet_01v8 diode at VDD less 0.9 V, which put it 10 mV above the conveyor input, so the
follower sat in triode and clipped that half. The negative-half mirror is now pfet_01v8_lvt, 40 um by 4 um, which
lifts its diode to about 1.1 V at ss_cold, and the conveyor input is held near 0.55 V by a wider amplifier
transistor. The lvt mirror matches worse per area, so it was made twice the area of the other half-wave mirrors.
