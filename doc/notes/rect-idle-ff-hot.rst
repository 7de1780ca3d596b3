Idle rectified current at ff_hot
================================

rect_block at ff_hot (schematic) idled at 9.4 nA of RO current against a 33 nA threshold
current, while tt and ss_cold idled under 0.1 nA. Two causes were found. The lvt PMOS diode
of the positive-half mirror carried 1.9 nA at a Vsg of 20 mV, so its own Vds was under one
thermal voltage and the saturated output delivered 2.1 times the diode current. That mirror
is now pfet_01v8 (w=20 l=4), whose diode sits at 0.6 V, and the idle fell to 5.9 nA. The
rest was largely the slow servo not yet settled 40 us after READY. The operating point gives
2.2 nA, with the class-AB followers at 0.2 to 0.8 nA a unit because the lvt PMOS followers
conduct with their gate above their source at 70 C.

Three changes to the class-AB bias were tried and dropped, since none moved the idle by more
than a fifth: a stack diode XRN three times wider (4.9 nA), half the stack current (4.6 nA)
and followers of 0.42 um (4.2 nA, and the servo's sense pole fell so far that its phase margin
went to 20 degrees). The threshold bench at ff_hot now gives 3.9 nA idle, 0.15 of the
threshold current, which the idle-noise row has to hold together with the noise.

That bench read RO 29 to 45 us after READY, while the half-wave mirrors were still charging
from the followers' rest current. Settled, the same design idled at 6.0 nA at ff_high_rc, 0.22
of the threshold current (threshold bench, nominal devices, operating point). The note on the
idle current at the hot crossing gives the cause and the change to the class-AB stack.
