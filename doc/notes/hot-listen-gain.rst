Listen range at fast_hot and 1.62 V
===================================

In the first full sign-off run the listen range did not start at fast_hot
with the supply at 1.62 V: the envelope grew from 10 to 170 uV in 160 ns and
startup_listen printed no figure. ``signoff sim signoff/lasquen.toml
loopgain_listen --corner fast_hot --at vdd=1.62`` gave an opened-loop gain
of 1.003 (|Gm| 3.57 mS, tank 281 ohm at the zero-phase frequency).

Two causes were found in an operating-point run of the opened loop at that
corner, and by moving one corner setting at a time in a copy of the run deck:

* The gate-line replicas put only 0.24 V across the tails. At 85 C the tail
  mirrors' saturation voltage is 0.19 V, so the listen tails carried 1.07 and
  0.97 mA where their mirrors asked for 1.2 mA.
* Temperature alone costs most of the gain: the same deck at 27 C gave 1.23.
  With iref fixed, the pairs' gm per milliampere falls with kT/q, and nothing
  in the bias makes up for it.

Fix: the resistors under the gate-line replicas went from 6.4 to 9.6 kOhm,
so the tails see 0.36 V (gain 1.028), and the listen tails went from 24 to
30 mirror units, 1.5 mA, with the cascode-gate replicas moved to the new
split of the 1.3 mA leg (75 uA pair, 55 uA cascode). An intermediate step of
28 units met the listen current but started in 109 ns at this corner and
1.62 V, past the 100 ns limit.

With 30 units, ``signoff sim signoff/lasquen.toml startup_listen --corner tt``
gives a listen supply current of 4.45 mA against the specification's 4.5 mA,
and the same bench at fast_hot starts in 94.8 ns at 1.62 V.
``signoff sim signoff/lasquen.toml loopgain_listen --corner fast_hot --at
vdd=1.62`` now gives 1.14 (|Gm| 4.07 mS, tank 281 ohm), and loopgain_tx the
same way gives 1.40. All figures are from the schematic.
