Idle rectified current of two samples with the drawn transconductor
===================================================================

With the extracted fritone_gm in the channel, the threshold bench over 40
samples at tt missed the idle_rect row in 2 samples. Sample 40 gave 0.99 of
I_th and sample 7 gave 0.41, with the servo at +22.8 nA against a 22.7 nA
range. Its threshold_sigma was 0.062, against 0.059 in the recorded samples,
so the stretch goal of 0.06 was missed too. The extraction puts 84 devices
where the schematic had 6, ahead of the core, rectifier and comparator in the
netlist, so every sample draws new mismatch for those blocks. The servo output
of the new set spans -16.0 to +22.8 nA (sigma 8.6 nA), against -12.3 to
+19.2 nA (sigma 6.4 nA) in the recorded set.

Samples 7 and 40 were run again in ngspice with the transconductor's mismatch
term set to zero and every draw kept in its place. The servo output and the
idle current of both stayed within 2%, and the band-pass gain moved by 1.4%
and 2.0%. The failures therefore come from the servo's range against the
copies' offset, not from the drawing, and the transconductor was left as it
is. The row stays open.
