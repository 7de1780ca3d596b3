Deep n-well ring taps strapped on the wrong side
================================================

The first drawing of fritone_biquad failed the drc check with 4 errors of m1.4
in KLayout and 4 of met1.2 and 16 of met1.4 in Magic, at the ends of the two
n-taps of the deep n-well ring. The lower tap connects down to the VDD bus of
the lower well row and the upper tap up to the VDD bus of the PMOS row. The
metal1 strap of each was started on the far side of its contact instead of the
near side, so it left the contact uncovered. The strap end is now chosen from
the direction of the bus, which puts the contact inside the strap for a bus
above or below.
Note that LVS still matched with the ring unconnected, because the ring holds
no device terminal. Only the extraction showed it, as a floating deep n-well
node with about 15 fF to each m.
