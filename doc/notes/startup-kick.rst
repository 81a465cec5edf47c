Start-up imbalance
==================

1. Kick
-------

Every start-up bench steps the tank's differential voltage by 1 mV at the
onset of growth (macro.inc, parameter kick). Two B sources in series
with the coil carry half the step each, so the tank common mode is left
alone. The bench stops its transient where the tank differential first
passes 0.3 mV, at least 1 ns after the enable edge, moves the 10 ps step of
vkick to that moment and resumes. The threshold lies above the enable
edge's own residue (at most 0.15 mV in the runs of section 6), so only a
tank whose loop already has a gain above one reaches it. The moment is
printed as kick_ns. It fell 11 to 19 ns after the enable edge in the runs
of section 6, inside the settle pulse. The benches of steady oscillation
apply no kick.

The first start-up benches held a 1 mV differential offset at the pair
gates (25 nA into the 40 kOhm gate resistors). The settle pulse shorts those
resistors for about 15 ns after the enable edge, so the loop saw only
0.12 mV (nmos) and 0.02 mV (pmos) when it got its gain, and each start grew
from whatever was left at settle release.

The first form of the step, kick x en x (1 - settle), pulsed the tank at
the enable edge, because settle rises about 0.18 ns after en. The tank rang
with 2.6 mV peak to peak at the edge, and the loop already has some gain in
the last 5 ns of the settle pulse, so that ring was still 0.04 mV peak to
peak at settle release. With the delayed gate the tank carries less than
0.03 mV peak to peak before the release, against the 2 mV peak to peak of
the kick's own ring. These figures are from a copy of the startup_tx run
deck at tt and 1.8 V that saved the tank, en, settle and the kick source for
40 ns.

2. Worst start-up point
-----------------------

Listen starts more slowly than transmit (23.4 ns against 33.2 ns at
slow_hot and 1.62 V). The listen t90 at 1.62 V is given below for the
corners that were run, with tt at 1.8 V for reference.

=========  ======  ========
corner     vdd     t90 (ns)
=========  ======  ========
tt         1.80    24.5
fast_hot   1.62    26.8
slow_cold  1.62    22.6
slow_hot   1.62    33.2
=========  ======  ========

The other corners and 1.98 V were not run for this comparison.

3. t90 against the kick
-----------------------

The kick was changed for these runs only, with ``--at kick=...`` on the
command line, and the committed default stays at 1 mV. The figures below
are from startup_listen at slow_hot and 1.62 V, the slowest point of
section 2, on the transconductor of commit 3769e26 at schematic level. They
were not repeated on the drawn transconductor, where the slowest point is
startup_tx at slow_cold and 1.62 V (35.7 ns at 1 mV).

========  ========
kick      t90 (ns)
========  ========
0.1 mV    35.7
1 mV      33.2
10 mV     29.3
========  ========

t90 falls by 2.5 ns from 0.1 to 1 mV and by 3.9 ns from 1 to 10 mV, which is
small against the 100 ns limit. The 0.1 mV start still meets it with 64 ns
of margin.

4. Time step
------------

fine = 1 halves the time step and divides reltol by 10. With the drawn
transconductor the start-up and trim benches take an 8 ps step, so fine = 1
runs them at 4 ps; the frequency benches (band, pushing, noise) keep 4 ps.
t90 with both settings is listed below, on commit 7c73b9a with the
transconductor and the bank extracted. Every difference is well under the
1 ns that the architecture allows.

==============  =========  ======  ==========  ==========
bench           corner     vdd     8 ps        fine = 1
==============  =========  ======  ==========  ==========
startup_tx      tt         1.80    16.951 ns   16.930 ns
startup_tx      slow_cold  1.62    35.772 ns   35.724 ns
startup_listen  slow_hot   1.62    32.308 ns   32.019 ns
==============  =========  ======  ==========  ==========

With the kick at the onset of growth and the fingers summed into nf
devices (commit f2d89ef), 8 ps against fine = 1 gave 16.61 and 16.54 ns for startup_tx at
tt and 1.80 V, and 36.21 and 36.19 ns at slow_cold and 1.62 V.

The first comparison, on the schematic transconductor at 4 ps against 2 ps,
is kept below.

==============  =========  ======  ==========  ==========
bench           corner     vdd     fine = 0    fine = 1
==============  =========  ======  ==========  ==========
startup_tx      tt         1.80    18.206 ns   18.200 ns
startup_listen  tt         1.80    24.546 ns   24.534 ns
startup_tx      slow_hot   1.62    23.442 ns   23.433 ns
startup_listen  slow_hot   1.62    33.194 ns   33.168 ns
==============  =========  ======  ==========  ==========

An 8 ps step moved the transmit frequency at tt and 1.80 V from 2.4697 to
2.4673 GHz, which is why the frequency benches keep the finer step.

5. Runs
-------

Every figure in sections 2 to 4 is from ``signoff sim signoff/lasquen.toml
BENCH --corner CORNER --at vdd=VDD -j 1``, with ``--at kick=`` or
``--at fine=1`` added where the table says so. The transconductor, bias,
centre tap and buffer were simulated from their schematics and the bank
from its extracted layout.

6. Start before settle release on the drawn blocks
---------------------------------------------------

With the drawn transconductor and bank the loop already has a gain above
one during the settle pulse, once the tails are on. The pair gates are held
to their bias lines for DC only, and the coupling capacitors (about 30 ohm
at 2.45 GHz) carry the tank to them through the settle switches. The tank
grew from the enable edge's own differential residue, 0.05 to 0.15 mV from
the layout's parasitic asymmetry, and had reached about 30 mV at tt and
200 mV at slow_cold (1.62 V) when settle fell and the kick of section 1's
first form was applied at settle release. That kick no longer set t90.

==============  ==========  ======  =======  =======  =======
bench           corner      vdd     0.1 mV   1 mV     10 mV
==============  ==========  ======  =======  =======  =======
startup_tx      tt          1.80    16.92    16.93    17.05
startup_tx      slow_cold   1.62    36.09    36.09    36.20
startup_listen  slow_hot    1.62    32.58    33.03    29.29
==============  ==========  ======  =======  =======  =======

The table gives t90 in ns with the kick at settle release, on commit
8d49326. A copy of the tt and slow_cold run decks that saved settle, the
kick sources and the tank showed the growth: at tt the tank envelope rose
from 0.06 mV at 17 ns to 31 mV at 24 ns, and settle fell at 24.5 ns; at
slow_cold it rose from 0.2 mV at 22 ns to 49 mV at 27 ns, and settle fell
at 28.5 ns.

The benches now kick at the onset of growth (section 1). The same points
with that kick are given below, with the moment of the kick.

==============  ==========  ======  =======  =======  =======  ========
bench           corner      vdd     0.1 mV   1 mV     10 mV    kick at
==============  ==========  ======  =======  =======  =======  ========
startup_tx      tt          1.80    16.99    16.61    15.13    22.3 ns
startup_tx      slow_cold   1.62    36.05    36.21    36.46    23.0 ns
startup_tx      fast_hot    1.98             16.74             21.0 ns
startup_listen  slow_hot    1.62             30.81             28.7 ns
startup_listen  fast_hot    1.98             23.80             22.5 ns
==============  ==========  ======  =======  =======  =======  ========

At tt t90 now moves with the kick as expected. At slow_cold, the worst
start-up point, it does not, because there the envelope overshoots to
845 mV about 21 ns after the edge, falls below the 90% level (670 mV) and
crosses it again only at 36 ns; t90 is set by that recovery of the
amplitude loop and not by the start. startup_supply at tt gave 16.50 ns
with the kick 12.2 ns after its edge, and startup_reenable at tt 16.67 ns
with the second kick 12.3 ns after the second edge.

Every figure in this section is from ``signoff sim signoff/lasquen.toml
BENCH --corner CORNER --at vdd=VDD --at kick=K -j 1``, with the
transconductor and bank extracted and their fingers summed into nf devices
(the first form of notes/transient-memory.rst, section 4, about 1% low in
loop gain), and bias, centre tap and buffer from their schematics. The
second table is from the benches of commit f2d89ef.
