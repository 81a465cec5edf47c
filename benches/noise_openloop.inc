* ============================================================================
* noise_openloop.inc   opened-loop runs of the noise bench
* ============================================================================
* Included in the opened-loop circuit of benches/macro.inc, after
* benches/openloop.inc has set the table's codes.

iinj  olp oln dc 0 ac 0

.control

* f0 and loaded Q from the opened loop's phase slope
ac lin 2001 2.0g 2.9g
let h = v(olp) - v(oln)
let ph = cph(h)
let dph = deriv(ph)
let phd = 180 / pi * ph
let f0 = 0
let slope = 0
meas ac f0 when phd=0
meas ac slope find dph at=f0
if f0 <= 0 or slope = 0
  echo "zero-phase frequency or phase slope of the opened loop was not measured"
  quit 1
end
let q = abs(slope) * f0 / 2
set f0s = $&f0
set qs = $&q

* tank resistance at f0 with the loop's drive removed
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @iinj[acmag] = 1
ac lin 1 $f0s $f0s
let z = mag(v(olp) - v(oln))
set rps = $&z
alter @iinj[acmag] = 0
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = -0.5

* opened-loop output noise at f0, against the tank's own 4kTRp
* A single-point run leaves the spectrum as the current plot.
noise v(olp,oln) vsp lin 1 $f0s $f0s 1
let sout = onoise_spectrum^2
set souts = $&sout
.endc
