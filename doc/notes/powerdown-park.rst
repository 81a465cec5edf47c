Gate line parking in power-down
===============================

The first bias block parked the nmos pair's gate line at vdd and the pmos
pair's at vss while en was low, so that each replica diode would recover in
its strong direction. Both diodes sit on 6.4 k source resistors, and the parks
drove about 130 uA through them: the powerdown bench read 134 uA at
slow_cold and 196 uA at tt, 85 C.

Removing the parks cured the current (0.25 uA) but broke start-up. The gate
lines then rested near threshold, both pairs stayed off for tens of
nanoseconds after enable while the cascodes ran, the tank common mode fell to
about 0.46 V and oscillation began only after 80 ns (band, tt).

The parks are back, and each replica stack now has a series switch that
opens it while en is low, so the parked line draws nothing. The powerdown
bench reads 0.29 uA at tt, 85 C, in the sign-off run on commit 20b0532.

All figures are from the schematic: the first two from ``signoff sim
signoff/lasquen.toml powerdown`` (and band) on the designs of commits
57914a8 and 009ea46.
