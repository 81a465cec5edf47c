Bank DRC on the first drawing
=============================

The first GDS of lasquen_bank failed three rules in `signoff run
signoff/lasquen_bank.toml --only drc`. None of them needed a change to the
schematic.

1. capm.11 (Magic, 2306 markers). A MIM must be 1.34 um from unrelated metal3.
   With the dummy column at 9.0 um pitch the dummy bottom plates sat 0.72 um
   from the unit MIMs. The dummy column is now at 10.0 um pitch (1.72 um).
2. Magic refused via4 drawn over the MIM contact of a subcell ("can't overlap
   those layers"). The tank strips now take their via4 in the gaps between
   rows, and the fixed capacitor's top plate is brought out beside the MIM on
   metal4 before it meets the tankp strip.
3. m1.6 (KLayout 16, Magic 48). The spare gate pads of the single-finger code
   inverters are 0.067 um2 against 0.083 um2. They are widened to 0.6 um.

After the three changes both decks report no error.
