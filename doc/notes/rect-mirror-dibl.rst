Half-wave mirror ratios set by drain voltage
============================================

At ff_hot rect_block idled at 8.7 nA, and the operating point showed the lvt negative-half mirror delivering 2.1
times its diode current. The output sat at the RO level while the diode sat 0.3 V below VDD, and in weak inversion
at 70 C the drain-induced lowering of the threshold scales the current by the same factor at every level. Both
output mirrors now have pfet_01v8 cascodes and the NMOS mirror of the positive half an nfet_01v8 cascode, each
biased from a small replica branch. Sense mirrors of 0.15 um length showed the same effect and leaked 2 nA at
ff_hot, so they were lengthened to 0.5 um.
