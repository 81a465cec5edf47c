Supply current with iref at its documented current
==================================================

The datasheet says that the iref pin must carry 50 uA x T / 300.15 K. The
benches fed the pin from a source of that law with 1 MOhm from the pin to
vss, so the shunt took the pin's voltage over 1 MOhm from it: 0.81 uA at
tt, 1.6%. The circuit was sized on those benches. Every current in the
macro scales with iref, and the supply current at tt, 1.80 V had only
0.6% (transmit) and 0.3% (listen) of margin. With the pin carrying the law
exactly, ``signoff sim signoff/lasquen.toml startup_tx startup_listen
--corner tt --at vdd=1.8`` gave 8.063 mA in transmit and 4.556 mA in
listen, against the specification's 8.0 and 4.5 mA (commit acfb577,
extracted transconductor and bank).

Fix: the benches (benches/pins.inc, model_gm.inc, openloop.inc) feed the pin
from an ideal source of the law with 0.2 pF, so the pin carries it exactly.
The reference diode xdref in lasquen_bias went from w=4.651 to 4.728, the
ratio of 50 to 49.19 uA, so at the documented current every mirror carries
at tt what it carried on the old benches. The tails now run 5.8% over the
law, where they ran 7.5%. The buffer's tail keeps its width, and with it
its current.

After the fix, ``signoff sim signoff/lasquen.toml startup_tx startup_listen
loopgain_tx loopgain_listen band trim pushing opcode --corner tt --at
vdd=1.8`` (extracted) gave 7.939 mA in transmit and 4.478 mA in
listen. The shunt took less at the hot corners, where the pin sits
lower and the law is higher (1.2% at fast_hot), so those corners lose a
little against the old benches. ``make codes`` moved the transmit DR code
at fast_hot, 1.62 V from 12 to 13. ``signoff sim signoff/lasquen.toml
loopgain_tx loopgain_listen --corner fast_hot --at vdd=1.62`` gave 2.052 in
transmit (2.061 at DR 12) and 1.505 in listen after the fix, against 2.068
and 1.511 on the old benches and 2.090 and 1.529 with the new benches on
the old diode. That loop gain and the listen supply current at tt trade
against each other through the one ratio; 4.728 leaves the loop gain 0.3%
and the supply current 0.5% of margin. At the same point startup_tx gave a
common-mode drift (settle_cm_tx) of 18.9 mV at DR 13 and 16.8 mV at DR 12.

The clean-clone CI run of commit 3ea9095 (extracted) ended with only the
pending rows failing. It gave 7.939 and 4.478 mA at tt, 1.80 V, and loop
gains of 2.052 and 1.505 at fast_hot, 1.62 V, the least of every corner.
Among the pending rows, settle_cm_tx peaked at 20.8 mV (20.7 before) and
settle_cm_listen at 14.1 mV (14.1). code_step_excursion, whose figure
moves with the phase of the code edge in the tank cycle, peaked at
37.7 MHz (53.2 before), with tt at 25.6 MHz (15.7 before) and slow_hot at
30.3 MHz (24.3). The worst mismatch error after trim at slow_hot went
from 29.4 to 31.4 mV, and the two slow_cold samples that fail the trim
bench's settling check still fail it (6.6 and 9.8 mV in 25 ns, against
6.5 and 9.3).
