Input pair in triode at ff_hot
==============================

With pfet_01v8_lvt at W 80 um, L 0.35 um and its body at VDD, gm_block at
ff_hot printed a least Vsd - Vdsat of -15 mV on the pair with the T nodes held
at 0.5 V, and 60 mV at 0.4 V. The lvt device needed only 0.23 V of Vsg at
70 C, so the sources sat at 0.53 V, barely above T. Lengthening the pair to
0.5 um raised Vsg by about 0.12 V with little loss of gm/ID. At ff_hot the
pair now keeps 0.18 V of margin with T at 0.4 V, and 0.09 V with T at 0.5 V,
a level that T reaches only at ss_cold.
