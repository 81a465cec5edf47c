Start-up run on the extracted transconductor
============================================

Once lasquen_gm had its layout key in signoff/lasquen.toml, `signoff sim
signoff/lasquen.toml startup_tx --corner tt --at vdd=1.8 -j 1` printed no
figure. ngspice had not finished within the bench's 20 minutes.

The start-up deck holds three copies of the transconductor: the oscillator's
own, and the working and load copies of the opened loop that the
operating-code search uses. Magic extracts every finger as a transistor of
its own, so each copy carries 572 MOSFETs and 359 wiring capacitors where the
schematic has 38. The 160 ns transient at a 2 ps step on extracted blocks
took ten times as long as on schematic blocks.

The runs are compared below, all at tt and 1.8 V and timed with
/usr/bin/time -v. The second ran on the first drawing (commit c481262), the
third on the present one, in a scratch copy of the project with
`patience = 3` added to its signoff/lasquen.toml.

=================================  =========  ===========  =========  ========
netlists of gm and bank            wall time  peak memory  t90        swing
=================================  =========  ===========  =========  ========
schematic (``--schematic``)        4:47       1.9 GB       17.57 ns   1142 mV
extracted, 20 minute allowance     20:04      5.3 GB       none       none
extracted, patience 3              50:20      7.9 GB       16.33 ns   1159 mV
=================================  =========  ===========  =========  ========

Merging each device's parallel fingers back into one instance cut a
loopgain_tx run from 30 s to 9 s, but it gave a gain of 2.075 against 2.107
on Magic's netlist at fast_hot and 1.62 V. Sign-off characterises Magic's
netlist, so the merge was not adopted.

The allowance is not changed here. Until the bench's time budget or the
configuration's patience is settled, a whole `signoff run
signoff/lasquen.toml` will report the start-up rows as not measured.
