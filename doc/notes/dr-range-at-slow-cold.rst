DR range at slow_cold under mismatch
====================================

The mismatch row tank_cm_mismatch runs ten fixed-seed samples at every
sign-off corner. In the clean-clone CI run of commit 2b5d2e9 (transconductor
and bank extracted) slow_cold samples 1 and 9 ended at DR 0, the end of the
range, 89.6 and 80.3 mV below half the supply in oscillation, against the
specification's 60 mV. Run at both supply ends, the worst sample stayed
126 mV low at DR 0 (1.98 V, transmit). At tt the same samples trimmed within
13.4 mV.

Each DR unit was a 14.4 k res_high_po segment, which moved the common mode
by about 20 mV at slow_cold, and the nominal part at slow_cold already
needed code 0 in transmit (all fifteen units in). The corners' systematic
common mode at DR 8 ran from 158 mV below half the supply (slow_cold,
1.62 V) to 92 mV above (fast_hot, 1.98 V), in the trim runs' operating
points of that CI run. The samples at slow_cold lay 110 mV below to 52 mV
above the nominal part. The range held the corners or the mismatch, not
both.

Behind the corner spread are the current sinks of the cascode-gate
replicas in lasquen_bias. Against their share of the reference unit's
current, the nmos sink of the listen pmos cascode (xcps2, w=3.024, l=0.5)
carries 0.75 to 0.94 of it and the pmos sink of the listen nmos cascode
(xcns2, w=4.479, l=0.25) 0.99 to 1.24, over the four corners at 1.62 and
1.98 V (operating points, schematic, at DR 8). Their drain voltages are not
the reference units', and their widths are not whole units. Mending them
would take drain headroom that vcasp lacks at 1.62 V (see
pushing-at-high-supply-trim.rst), or replica current that the listen budget
lacks, so the range was widened instead.

Scratch operating-point sweeps over the four corners, both supply ends,
the nominal part and the ten samples, on the extracted netlists of the
CI run with the DR resistors shortened (head resistance kept), gave the
worst error at the best code and the codes used:

=========================  =========  ============  =============
DR unit conductance        worst, mV  lowest code,  highest code,
against 14.4 k                        slow_cold     fast_hot
=========================  =========  ============  =============
1 (before)                 110.8      0 (the end)   14
1.3, length alone          34.6       0             14
1.45, length alone         35.4       0             14
1.6, length alone          37.3       1             14
drawn, attempt 1           42.3       2             14
drawn, attempt 2           40.7       1             13
=========================  =========  ============  =============

"Length alone" shortens the resistors in the CI run's netlist and keeps its
switches; "drawn" is the extraction of the redrawn layout, whose switches
are scaled too.

The larger the unit, the coarser the trim: near the balance point at
slow_hot, 1.98 V, a step moves the listen common mode by up to 83 mV (attempt
2, operating points of ``make codes``).

Attempt 1 (commit 8247024) made each unit 8.9 k at tt (w=0.35, l=8 against
l=13.5) and scaled each switch with its segment (w=3.2 to 25.6 against 2
to 16). Code 0 puts 15 units of 8.9 k on each R2 leg, about 1.6 times the
old span. Every slow_cold sample then trimmed within 16.4 mV at 1.62 V and
17.3 mV at 1.98 V (``signoff sim signoff/lasquen.toml trim --corner
slow_cold --samples 10``, and the same at 1.98 V, extracted). But the
coarser steps left the tt listen trim (DR 9) 17 mV above half the supply,
where the old one sat within 6 mV, and the listen supply current at tt,
1.80 V rose from 4.492 to 4.502 mA, against the specification's 4.5 mA
(typical run of 8247024). A common mode above half the supply means more
pmos cascode current, all of it from vdd, about 0.55 uA per mV.

Attempt 2 keeps the units and narrows the listen replica's nmos sink
(xcps2) from w=3.024 to 2.95, which lowers the pmos cascode current and
the common mode by about 25 mV at every code. Widening the pmos sink
(xcns2) instead would have lowered the common mode as well, but raised the
supply current by raising the nmos cascode current. ``make codes`` then
gives DR 5 at slow_cold, 9 at tt, 8 to 11 at slow_hot and 12 and 13 at
fast_hot, and operating code 6 at slow_cold, 1.98 V, where it had flipped
between 5 and 6 as DR moved. In the typical run of 7c06aa3 the
tt listen trim sits 5 mV below half the supply and the supply current is
4.487 mA in listen and 7.953 mA in transmit. The listen loop gain at
fast_hot, 1.62 V, now trimmed to DR 12 (three units), is 1.511 against
1.518 before and the limit of 1.5 (``signoff sim ... loopgain_listen
--corner fast_hot --at vdd=1.62``).

The settling check of the trim bench still fails for slow_cold samples 1
and 8 at 1.62 V in transmit: their common mode moves 6.5 and 9.4 mV in
the 25 ns window (attempt 1), against 5 mV, while the bias creeps after the
settle pulse. A transient of sample 8 to 600 ns at DR 4 showed the common
mode rising from 0.794 V (160 to 185 ns) to 0.840 V (560 to 585 ns). That
creep is the one of the pending settle_cm rows
(settle-drift-at-large-swing.rst), larger in these two samples than in the
nominal part, and it is not mended here.

The clean-clone CI run of 7c06aa3 trims every sample of every corner
within 29.4 mV (20.2 at tt, 14.8 at slow_cold, 29.4 at slow_hot, 23.4 at
fast_hot), and slow_cold samples 1 and 8 still fail the settling check
(6.5 and 9.3 mV in the window), so the row keeps no figure there.
