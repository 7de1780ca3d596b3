Degeneration resistor under the width rule
==========================================

The first drawing of fritone_gm drew Xdegen as res_high_po_0p35 with a 0.5 um
body, the netlist's length. The drc check failed with 3 errors of P+ poly.1a
(xhrpoly resistor width under 0.35 um) in Magic, one on each stripe, while
KLayout found none. Magic grows each contact head 0.08 um into the body when it
reads the GDS, so a 0.5 um body becomes 0.34 um of resistor between the heads,
and the extraction adds the 0.16 um back as l = 0.5. The body is now 0.51 um in
the drawing and in the netlist, the shortest that passes, which raises the
resistor by about 11 Ohm and lowers the schematic's per-side Gm in gm_ac by
0.02% at ss_cold and at ff_hot.
The same drawing failed psdm.1 in KLayout, because the substrate tap's implant
ended 0.365 um from the resistor's. The two implants are now joined.
