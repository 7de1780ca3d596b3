Ring tap strap meeting a PMOS row strap
=======================================

The upper n-tap of the deep n-well ring was first strapped up to the VDD bus
of the PMOS row. A trial drawing with narrow wells (M2 units of 1 um by 4 um,
one of each per well) failed the drc check with one via.2 error in KLayout at
(-13.20, 35.81) um. The ring tap's strap at x = -13.11 um and a PMOS row strap
at x = -13.285 um landed on the same bus 0.175 um apart, because the ring's
ends fall under the PMOS row whenever that row is the wider one. The upper ring
tap now connects down to the VDD bus of the upper well row, outside the wells
and clear of every unit's strap. The trial sizes and the drawn sizes then gave
zero errors in both decks.
