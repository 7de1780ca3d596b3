Wiring capacitance between n and m
==================================

The first extraction of the drawn core (signoff extract, provisional sizes)
gave 16.1 fF of wiring capacitance between n and m in half p and 15.5 fF in
half n. That capacitance bridges M2 like its gate-source capacitance Cx, which
enters the damping term of the poles about g3e/gm2 times its size, so it lowers
Q. The metal3 trunks of n and m ran side by side for the height of the cell,
and the n and m buses of the well rows and of the PMOS row were one track
apart. The trunk of n now sits next to the capacitors and that of m next to
the devices, with three trunks between them, and the buses of n and m are kept
at least three tracks apart. The extracted bridge fell to 9.2 fF in half p and
9.0 fF in half n. Where the rest lies has not been traced.
