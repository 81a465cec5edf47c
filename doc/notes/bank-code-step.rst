Bank code change while enabled
==============================

In the first form of lasquen_bank the switch nodes of every bit returned to
the bit's inverted code through res_high_po, so an off bit sat at vdd and an
on bit at vss. A bit that turned on had its gate up at once, but its switch
could not conduct before the nodes had fallen through the 25 ns bias time
constant, while a bit that turned off opened as soon as its gate fell. Every
driver was also the same w=1/2 pair, so the eight-unit bit switched its
0.5 pF of gate several times slower than bit 0. At tt, 1.80 V, transmit, DR 8
the code_step bench gave 175.7 MHz of excursion for 8 to 6 and 203.5 MHz for
7 to 8, and 74.8 ns to settle within 2 MHz (commit b1a3d32 with the bench
added, bank and transconductor extracted).

The switch nodes now return to vss in both states, and each bit's inverter
and gate driver are sized in proportion to its units (one 2 um finger per
unit in each inverter device, two in each driver device), so the gates of
all bits move with the same delay and edge. The off units then carry about
2.2 fF more differential capacitance each (bank_step at tt, code 0 729
against 695 fF), which moved code 6 down by 13.8 MHz and lowered the loop
gain at code 6 by 0.6%, as much as the coil's parallel resistance falls at
the lower frequency. The fixed capacitor was made 19 fF smaller, which puts
code 6 within 1.2 MHz of its former frequency and its loop gain within 0.1%
of the former figure.

The steps still leave the frequency outside the two codes' span for about
one cycle near the edge, by 4.8 MHz at slow_cold, 27.3 MHz at tt and
45.7 MHz at fast_hot (the code_step_excursion row asks for 10 MHz), and
every step is followed by a slower approach from below that follows the
tank amplitude back to its steady value. Settling within 2 MHz takes 43 to
62 ns. In the one-cycle spike the turning-on bits conduct before the
turning-off bits have opened, because a rising gate passes the switch
threshold earlier in its edge than a falling gate, most of all where the
threshold is low. Driver pfets of 0.6 the strength (tried at tt only) cut
the spike of the 8 to 7 step from 27 to 8 MHz but left 21.5 MHz in the
second cycle of 6 to 8, and the spike moves by several MHz with the phase
of the edge in the tank cycle, so the row is kept as missed.

Two design failures were met on the way.

Scratch decks of the bank alone, driven by a 2.44 GHz sine on the tank pins
and demodulated per cycle (not kept), tried a fast pull-down on the switch
nodes of a turning-on bit with the off nodes still at vdd. A source-follower
pull-up that lifts the off nodes quickly keeps them tied to AC ground through
its transconductance while it conducts, so the unit's capacitance stays in
the tank for about a nanosecond after the switch has opened, and the step
still showed 20 to 50 MHz spikes. The same decks showed the second cause
that remains in the present bank: the channel charge of a switch that turns
off lands on its floating nodes and kicks them about 0.4 V below vss. The
switch then conducts on the negative half of the swing until res_high_po
returns the nodes, so the tank keeps part of the unit for tens of
nanoseconds. Any device that drains the charge quickly also ties the node to
AC ground and keeps the unit in the tank for as long as it conducts.

An nfet_01v8 of w=4, l=0.15, nf=4 (1 um fingers) stops ngspice at ss and
-40 C with a negative Pclm in bin 24, while nf=2 and nf=8 at the same finger
width run. Every drawn driver finger is 2 um wide.

The first layout of the new ring ties put a via stack 0.1 um from the
outermost resistor riser (met2.2, found by `signoff run
signoff/lasquen_bank.toml`). The four outer-end tracks are now joined on
metal3 and taken to the ring through one stack per side, 0.35 um further out.

The 1.2 um pfet fingers needed shorter via1 pads on the strips. A pad of
0.26 x 0.27 um fails via.5a, because Magic centres the 0.15 um cut in the
drawn pad and then leaves less than the extra 0.03 um of metal1 in either
direction. Pads of 0.33 um across the strip pass.
