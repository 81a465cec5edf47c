Replica leg resistor width
==========================

The 1/10 replicas of the folding legs were first drawn as res_generic_po of
one tenth the width (0.6 and 0.4 um). The model's width correction made them
about 15% higher than ten times the leg, so the replica fold node sat 40 mV
from the working fold node and the transmit cascode currents split 184 and
258 uA.

Every replica leg is now the leg's own width and ten times its length, so the
width term cancels. Seen in a scratch operating-point run of the schematic at
tt, 1.8 V, on the design before commit 56a4684; the deck was not kept.
