t90 and a slowly creeping envelope
==================================

t90 is measured against the mean envelope over the last 40 ns of the run.
When the envelope still rises slowly there, that mean is too low, and the
90% crossing comes early. A synthetic tank signal that reaches 80% of its
amplitude in a few nanoseconds and the last 20% with a 120 ns time constant
read 26 ns on a 160 ns run, against a true 83 ns, and no check failed.

The measurement now fits a least-squares line through the per-cycle
peak-to-peak values of the last window. Its change across the window,
divided by the mean, must stay within 1% in either direction, or the run
is reported as not settled and prints no figures. The same signal then
fails, and it passes with t90 of 82.4 ns once the run is 700 ns long.

Seen in the unit tests of lasquen/measure.py (tests/test_measure.py) on
synthetic signals only. No transistor run has shown such a creep yet.
