Servo sense mirrors in the rectifier drawing
============================================

With the sense mirrors at the far ends of their rows, KN and KP carried 28
and 25 fF of wiring against device capacitances of about 9 and 27 fF, which
put the sense pole into the fast servo loop. The stability bench at tt (core
and rectifier extracted) gave 52.3 degrees against 57.0 with the schematic
rectifier. Moving XKND and XKNO beside the stack and the followers and giving
KN and KP spare tracks brought KN to 16 fF. In one trial XKPD and XKPO sat
beside the servo pair, and KP coupled 3.8 fF into the servo tail ST, which
moved XSA with the signal and lowered the band limit from 1.18 to 1.08 MHz
at tt. They now sit at the end of the conveyor row, away from ST. The bench
then gave 57.7 degrees at tt.
