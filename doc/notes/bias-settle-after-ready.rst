Bias still moving when ready rose
=================================

The gate lines vgn and vgp were parked at the rails in power-down and
carried the 2.2 pF and 4.8 pF coupling caps through 40 k once the settle
pulse ended. The pulse's boost of four wider replica diodes charged the
lines to the wrong level, 40 to 70 mV away from the running level, because
its diodes ran at another density and its current sinks carried a series
switch that took about a third of their current. The mirror-line boost
joined plain diodes through a switch, so the tails and every replica ran
off their currents for the whole pulse, and the cascode lines were not
boosted at all. During the pulse the transconductor therefore drew up to
0.8 mA of common-mode current, the tank common mode fell by 100 to 250 mV,
and at the release both the tank and the gate lines stepped. The coupling
caps then recovered through 40 k with a time constant of about 440 ns. In
listen at tt, 1.80 V, code 8, DR 8 the tank common mode moved by 21.6 mV
and the frequency by 1.2 MHz between 150 to 200 ns and 500 to 550 ns after
the enable edge.

The gate-line boost is now 32 exact copies of each replica stack (sink,
diode and resistor, written with m and mult), with each copy's sink
switched at its gate. The boosted mirror units take their gate from the
line and drain into it through their switch, and the pmos units carry the
reference unit's cascode on vgp. The mirror boost runs for about 8 ns and
settle for about 35 ns at tt, so every line has reached its running level
before the gate resistors are released. Parking the lines on ctap instead
of the rails was tried: at ss and -40 C vgp then started 0.4 V above its
running level, starved the pmos reference through its cascode on vgp, and
the mirrors ran away for the whole pulse (66 mV of drift). The rails keep
the pair fingers over the reference and replica units fully on.

The drift rows settle_cm, settle_freq and settle_swing, in both ranges at
every corner and both supplies, now hold it. The runs of each step are in
doc/runs.rst, section 16. All figures are from listen runs of a scratch
bench through signoff sim, with the transconductor and bank extracted and
the other blocks schematic.
