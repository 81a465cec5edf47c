Gate line parking in power-down
===============================

The first bias block parked the nmos pair's gate line at vdd and the pmos
pair's at vss while en was low, so that each replica diode would recover in
its strong direction. Both diodes sit on 6.4 k source resistors, and the parks
drove about 130 uA through them: the powerdown bench read 134 uA at tt, 85 C.

The two park devices were removed. With its current source off each replica
diode floats near its threshold and draws nothing, and the settle boost
brings the line to its level after enable. The same bench then read 0.25 uA.
