PMOS rows of the rectifier drawn with p taps
============================================

The second drawing of fritone_rect failed the match in signoff extract with
42 pfet_01v8 units in the layout against 28 and 13 extra nets: every n-well
of the PMOS rows was a net of its own. The row tap was chosen as the row's
polarity, so the PMOS rows got p-type taps at VDD and their wells stayed
floating. The NMOS rows now take a p tap at VSS and the PMOS rows an n tap
at VDD, and the units matched.
