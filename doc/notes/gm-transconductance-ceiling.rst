Transconductor short of 8 uS per side
=====================================

The first fritone_gm used a pfet_01v8 pair (W 20 um, L 0.5 um) with 30 kOhm of
degeneration, and gm_block printed 5.5 uS per side at tt. The pair ran at a
gm/ID of 17 to 19 V^-1, and with split tails the per-side transconductance is
gm / (2 + gm R), which cannot exceed gm/2, or 6.5 to 7 uS at 0.75 uA. The pair
was moved to pfet_01v8_lvt at W 60 um, L 0.5 um (gm/ID 20.5 to 23.6 over the
corners) and the degeneration cut to about 4.5 kOhm. The per-side Gm is now
7.7 to 8.5 uS. Only a small degeneration is left, so it no longer
stabilises Gm. The PTAT tail current does that, because gm/ID in weak
inversion falls with temperature as the current rises.
