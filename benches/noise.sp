* noise: Leeson estimate at 1 MHz offset from .noise on the opened loop, transmit
.param txlevel = {vdd}

.control
set openloop_bench = benches/noise_openloop.inc
.endc

.include benches/oscillator.inc

.control
* Phase noise from this bench is a Leeson estimate, not a simulated spectrum.
* noise_post.py combines the figures written here with those of the opened
* loop from noise_openloop.inc.

* signal power from the steady differential swing
save v(tankp) v(tankn)
tran $tmf 210.003n 0 $tmf
let vd = v(tankp) - v(tankn)
let vmax = 0
let vmin = 0
meas tran vmax max vd from=180n to=210n
meas tran vmin min vd from=180n to=210n
let amp = (vmax - vmin) / 2
if amp <= 0
  echo "tank swing was not measured"
  quit 1
end
let psig = amp^2 / (2 * $rps)
echo f0 $f0s q $qs rp $rps output noise $souts amplitude $&amp
echo "$f0s $qs $souts $rps $&psig" > noise_figures.txt
.endc
.end
