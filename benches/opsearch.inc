* ============================================================================
* opsearch.inc   opened loop and pins for the operating-code search
* ============================================================================

.include benches/pins.inc
.include benches/codes.inc
.include benches/opcode.inc

ven   enp 0 0
vtx   txp 0 0
