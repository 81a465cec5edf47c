* noise: Leeson estimate at 1 MHz offset from .noise on the opened loop, transmit
.param txlevel = {vdd}
.include benches/oscillator.inc

iinj olp oln dc 0 ac 0

.control
* Phase noise from this bench is a Leeson estimate, not a simulated spectrum.
* noise_post.py combines the figures written here.

* f0 and loaded Q from the opened loop's phase slope
ac lin 2001 2.0g 2.9g
let h = v(olp) - v(oln)
let ph = cph(h)
let dph = deriv(ph)
let phd = 180 / pi * ph
meas ac f0 when phd=0
meas ac slope find dph at=f0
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

* signal power from the steady differential swing
* The save list comes only now, because .noise runs nothing with one set.
save v(tankp) v(tankn)
tran 4p 90n 0 4p
let vd = v(tankp) - v(tankn)
meas tran vmax max vd from=60n to=90n
meas tran vmin min vd from=60n to=90n
let amp = (vmax - vmin) / 2
let psig = amp^2 / (2 * $rps)
echo f0 $f0s q $qs rp $rps output noise $souts amplitude $&amp
echo "$f0s $qs $souts $rps $&psig" > noise_figures.txt
.endc
.end
