* ============================================================================
* loopgain.inc   opened-loop gain at the operating code, shared body
* ============================================================================
* The including deck sets txlevel. The search runs in transmit, then the
* opened loop is switched to the range that txlevel selects.

.include benches/pins.inc
.include benches/opcode.inc

ven   enp 0 0
vtx   txp 0 0

.control
alter vtxol = $tl
ac lin 1401 1.8g 3.2g
let h = v(olp) - v(oln)
let ph = 180 / pi * cph(h)
let hm = mag(h)
meas ac f0 when ph=0
meas ac gain find hm at=f0
let fghz = f0 / 1e9
echo "gain = $&gain"
echo "f0_ghz = $&fghz"
.endc
