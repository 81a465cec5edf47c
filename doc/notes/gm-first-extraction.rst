Transconductor nets left open on the first extraction
=====================================================

The first `signoff extract signoff/lasquen_gm.toml lasquen_gm` found 56 nets
in the layout against 46 in the schematic, and reported that ports sensep
and sensen each lacked one MIM top plate.

Two faults of the drawing caused this.

1. The eight DR trim nodes (dd0p to dd3n) had no spine in the routing table,
   so each switch drain and its res_high_po segment were left as two nets.
   The script now gives every trim node a spine over its switch.
2. The metal4 strap that joins the two coupling caps on each side ran along
   the outer edge of the 49 um cap. The 33 um cap is aligned to the inner
   edge, so the strap missed its top plate. The strap now runs inside the
   outline of both plates.

After both changes the extraction matched.
