Model gain without M1's gate-source capacitance
===============================================

With the architecture's polynomial alone, C1 took in every capacitance at n except Cx, M1's
gate-source capacitance to T included. The model bench at tt (extracted core) then gave f0
within 0.21% of the transistors, but a band-pass gain 6.6% above theirs from 50 kHz to
1.5 MHz, so the model's threshold was 2.84 mV against 2.95 mV. At ss_cold and ff_hot the
thresholds were 3.00 against 3.08 mV and 2.81 against 2.97 mV.
T is not a ground. Its voltage follows the input current into 1/(n1 gm1 + gm3), and M1's
155 fF from n to T carries that current forward onto n. The model now holds M1's
gate-source capacitance (cgs1) as its own term, which adds a third pole near 100 MHz and a
second-order term to the copy's numerator, and C1 is the capacitance of n to VSS alone. The
gain then agrees within 3% from 150 kHz to 1.5 MHz, and the thresholds are 3.05 against
2.95 mV, 3.14 against 3.08 mV and 3.11 against 2.97 mV (tt, ss_cold, ff_hot).
The centre frequency moved to 2.3%, 2.0% and 2.6% above the transistors'. The probed
admittance shows why: the m row sees 90 fF from n where the n row sees the 44 fF of Cx, the
drain's share of M1's channel charge, and the T row sees 90 fF of M1's 155 fF. Neither of
these one-way terms is in the model. Carrying the drain share as well brought the centre
frequency within 1% in a reconstruction from the 500 kHz admittance, but the gain at
1.5 MHz then fell 5% below the transistors', so it was left out.
