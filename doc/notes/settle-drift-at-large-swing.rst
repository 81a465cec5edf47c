Common-mode drift after ready at large swing
============================================

With the bias settling of doc/notes/bias-settle-after-ready.rst, listen at
tt and at the slow corners holds the tank common mode within 0.9 to 5.2 mV
from 150 to 200 ns to 500 to 550 ns after the enable edge. Transmit, and
listen at fast_hot, still move by 9 to 20 mV. The lines are at their
running levels when settle ends, but in transmit vgn then creeps by about
40 mV over the next 500 ns (tt, 1.80 V, DR 6, scratch deck of section 16),
and the tank common mode follows through the tails' output conductance.

The creep grows with the swing: listen at slow_cold (498 mV pp) moves by
0.85 mV, transmit at fast_hot, 1.98 V (1363 mV pp) by 19.6 mV. The pair
gates sit behind 40 k and their capacitance is nonlinear, so as the swing
builds their mean voltage shifts away from the line, and the shift relaxes
through the gate resistors and the replica's 20 k with a time constant of
several hundred ns, after the settle pulse has released them. The boost
cannot anticipate it, because the swing is not there while settle is high.

A fix must shorten that relaxation once the swing has grown, for example
a second, softer bypass of the gate resistors (about 8 k for some 100 ns
after settle, which costs about 4% of loop gain while it lasts), and that
sits in lasquen_gm, whose layout would have to change. It was not tried.
The rows settle_cm_tx and settle_cm_listen stand in signoff/pending with
their figures; settle_freq and settle_swing are met at every point.
