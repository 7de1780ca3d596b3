Servo fast mode by a resistor-tracked capacitor
===============================================

To make the servo ten times faster while READY is low, 90% of the integrating capacitor was hung on a 600 kOhm
res_high_po_0p35 and shorted by a switch when READY is high. rect_loops showed the fast crossover at 35 kHz, no
faster than the slow one. Above its own corner the resistor, not the capacitor, loads the integrator, and the loop
gain then flattens at gm times R, which is 0.3; a useful fast mode would need about 20 MOhm. Switching the tail
current was not used either, since the correction current would drop with it when READY rises. The fast mode now
adds a sense output of nine times the slow one and dumps the main followers into the rails, which leaves the servo's
resting point unchanged across the READY edge.
