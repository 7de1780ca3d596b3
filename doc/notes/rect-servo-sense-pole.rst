Servo peaking at rest
=====================

When the servo sensed the rectified halves through the large half-wave mirrors, the .ac gain of rect_block showed a
peak of 73 at 18 kHz. At rest those mirrors carry only the class-AB quiescent current, about 1 nA, and their 1 pF
gates put a pole near 6 kHz inside the servo loop. The servo now senses two small replica followers beside the main
ones, whose drains feed 0.5 um mirrors with a pole above 150 kHz at rest. The remaining sense pole still costs
phase: rect_loops gives 48 to 73 degrees at a servo corner near 20 kHz, and the closed amplifier still peaks by
a factor of 1.2 to 1.7 between 30 and 80 kHz. A faster sense node would need a larger quiescent current, which raises the idle
RO current one for one.
