Transconductor pair in triode at fast process and low supply
============================================================

The headroom bench on the whole channel gave the lvt input pair of fritone_gm
71 mV over Vdsat at ff_hot and 30 mV at ff with 1.62 V and 70 C. The pair's
body is at VDD, so the lower supply also lowers its threshold, and the biquad's
T nodes sit at 0.52 V. The pair is now pfet_01v8 at W 120 um, L 0.5 um, which
keeps 0.31 to 0.61 V of margin over the corners. Its gm/ID of 19.4 caps the
transconductance at 7.0 uS per side at tt (6.5 uS at ss_cold, 7.9 uS at
ff_hot), against the 8 uS of the signal budget (Fritone architecture, Section
4). The threshold sink was set again for the
lower signal.
