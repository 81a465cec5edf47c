Transconductor DRC on the first drawing
=======================================

The first GDS of lasquen_gm failed five rules in `signoff run
signoff/lasquen_gm.toml --only drc`, and a sixth showed once those were
fixed. None of them needed a change to the schematic.

1. li.3 and li.c2 (KLayout 38, Magic 4069 markers). The tap columns at the
   row ends carried an 0.4 um local-interconnect strip that stopped 0.1 um
   short of the ring of the cell beside them. The strip now covers the whole
   tap column, so it merges with the ring.
2. m1.2 (KLayout 58, Magic 382). The via pads on the diffusion strips are
   0.26 um wide against 0.23 um for the strip, and the gate jumper was drawn
   0.14 um from the strip, so it came within 0.125 um of a pad. The jumper now
   keeps 0.17 um from the strip.
3. m4.3 (KLayout 12, Magic 20). The metal4 stub from a coupling cap's bottom
   plate began at the centre of the via3 in its stack. It now starts 0.4 um
   beyond that centre.
4. nwell.2a (KLayout 5, Magic 8) and hvi.5 (Magic 15). Every pmos row had
   its own well, and neighbouring rows stood 1.2 um apart, which left 0.6 um
   between wells. Each well now reaches half the row gap, so neighbouring
   pmos rows share one well.
5. licon.2 (KLayout 8, Magic 8), in the DR switch row at x = -5.155 um. The
   ring of a 2 um finger overlapped the ring of a 4 um finger, and Magic wrote
   the contact arrays of the two side bands out of step. Rings of unequal
   height are no longer overlapped; a tap column joins them.
6. via.5a (Magic 4736, KLayout none). The metal1 pads under the via1 stacks
   were exactly as large as the via, and the markers sat at the via corners,
   although the strips of the device cells run on past them. The pads on the
   strips are now 0.4 um tall. The
   96 markers that were left sat on the resistor stubs of the 0.35 um legs,
   which were 0.26 um wide; they are now at least 0.36 um wide.

After these changes both decks report no error.
