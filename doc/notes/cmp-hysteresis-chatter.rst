Comparator chatter from the hysteresis switch
=============================================

In cmp_block the hysteresis switch was first driven by an inverted copy of
CMP. At ff_hot the rising edge stalled near the inverter threshold for about
20 ns, and at tt CMP bounced between 0.7 and 1.1 V before it settled, so the
slow-ramp bench measured no hysteresis at all. The switch's full-swing gate
edge coupled its channel charge into stage1 (or into its source node, when
the switch was moved there). That kick pushed stage1 back against the
regeneration. A dummy device driven from CMP only moved the problem to tt.
The switch gate now takes stage2 itself, which swings with the regeneration
instead of ahead of it. The bench prints single_edges to show one clean edge
each way at every corner.
