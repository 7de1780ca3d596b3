Contacts and vias off the manufacturing grid
============================================

The first drawing failed the drc check with 56 errors of via3.1_b (via3 longer
than 0.2 um) in KLayout, on the via3 columns of the four MIM top plates. Their
centres fell between grid points, and snapping each edge to the 5 nm grid on
its own gave cuts of 0.195 and 0.205 um. Every cut now has its centre snapped
first and its sides placed from it, so every contact and via keeps its exact
size.
