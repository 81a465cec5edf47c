Cascode replica and drain-induced barrier lowering
==================================================

The first cascode-gate replicas were plain diodes, so each replica cascode
ran at a drain-source voltage near 0.9 V while the working cascodes sit at
about 0.5 V. At l=0.15 the threshold then differed by 20 to 36 mV, and the
transmit slice's pmos and nmos cascodes carried 157 and 219 uA where the
replica asked for 200 uA each. The difference, about 120 uA, flowed into the
centre tap as common-mode current.

Each replica cascode now drains through a res_high_po that drops the same
0.4 V as the folding leg, so its drain sits at the tank's level. The finger
widths of every replica were also matched to the working devices.

Seen in a scratch operating-point run of the transconductor's schematic at
tt, 1.8 V, on the design before commit 56a4684; the deck was not kept.
The transmit slice still carries a systematic imbalance (166 against 257 uA
at tt), traced to the tail mirrors' channel-length modulation; it is trimmed
by DR and reported by the trim bench.
