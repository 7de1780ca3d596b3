PMOS rows placed over the well row's gate buses
===============================================

A trial drawing with spare tracks between the buses of n and m (seven gate
tracks in the well rows) passed both DRC decks but failed the match in
signoff extract: n and m of each half were one net, and the four capacitors
appeared as two. The first PMOS row was placed only by the spacing of its
n-well to the deep n-well (4.6 um), not above the gate buses of the upper well
row, so with more gate tracks its metal2 buses fell onto those of the well
row. The PMOS rows now also start 0.5 um above the well row's top bus, and the
script stops with an error when the bus bands of two rows meet. The drawn
core grew from 59.5 um to 60.2 um in height. The spare tracks were not kept,
because they lowered the extracted n-to-m capacitance only from 10.2 fF to
8.7 fF in half p and cost 10 um of height.
