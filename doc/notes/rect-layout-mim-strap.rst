Capacitor straps short of their trunks
======================================

With C_int and the servo capacitor moved to the left of the trunks, signoff
extract left the top plates of both unconnected: the metal4 strap was drawn
from the plate to 0.3 um before the trunk's centre, on the near side, so the
via3 on the trunk was not covered. The strap now runs 0.3 um past the trunk's
centre, as in the core's drawing.
