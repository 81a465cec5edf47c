* ============================================================================
* loopgain.inc   opened-loop gain at the operating code, shared body
* ============================================================================
* The including deck sets txlevel, which selects the range of the opened loop
* and its DR code from the table.

.include benches/table.inc
.include benches/openloop.inc

iinj  olp oln dc 0 ac 0

.control
ac lin 1401 1.8g 3.2g
let h = v(olp) - v(oln)
let ph = 180 / pi * cph(h)
let hm = mag(h)
wrdata loopgain.txt hm ph
let f0 = 0
let gain = 0
meas ac f0 when ph=0
meas ac gain find hm at=f0
if f0 <= 0 or gain <= 0
  echo "zero-phase frequency or loop gain was not measured"
  quit 1
end
let fghz = f0 / 1e9
echo "gain = $&gain"
echo "f0_ghz = $&fghz"
set f0s = $&f0
set gains = $&gain

* tank impedance at f0 with the loop's drive removed, for |Gm| and its phase
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @iinj[acmag] = 1
ac lin 3 $f0s $f0s 1
let z = v(oln) - v(olp)
let zv = z
let zmag = mag(zv)
let rpar = 1 / real(1 / zv)
let gmms = 1000 * $gains / zmag
let gmdeg = -180 / pi * cph(zv)
echo "tank_ohm = $&zmag"
echo "rp_ohm = $&rpar"
echo "gm_ms = $&gmms"
echo "gm_phase_deg = $&gmdeg"
.endc
