MIM strap short of its trunk via
================================

The first drawing failed the drc check with 4 errors of m4.3_a in KLayout and
20 of met4.3 in Magic, at the via3 where each capacitor's metal4 strap lands on
the metal3 trunk of its node. The strap stopped at the centre of the trunk, so
half of the via3 lay outside metal4. The strap now runs 0.3 um past the trunk's
centre.
