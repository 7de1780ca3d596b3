Fast-mode switch leaking at ff_hot
==================================

At ff_hot with READY high, rect_block idled at 29 nA of RO current. The switch that adds stack current while READY
is low was a pfet_01v8_lvt with its gate at VDD, and at 70 C its threshold is low enough that it passed the full
95 nA. Moving the switch to the VDD side of the current source stopped the leak but left the floating sources
coupling the conveyor into the IB gate line, which put a bump at 250 kHz into the amplifier response. The switch is
now a pfet_01v8 of 2 um by 0.5 um on the drain side, which leaks under 10 pA at ff_hot.
