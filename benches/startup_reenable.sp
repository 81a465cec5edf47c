* startup_reenable: transmit start-up after en is low for one control clock
.param txlevel = {vdd}
.include benches/oscillator.inc

.control

* ----------------------------------------------------------------------------
* Enable pattern
* ----------------------------------------------------------------------------
* en is high for 100 ns, the start-up limit, so the oscillation is settled at
* every corner that meets it. It then falls for one 32 MHz clock period
* (31.25 ns between the 50% points) and rises again at 141.25 ns. The kick
* falls back before en falls, so the second start also begins from a kick
* at the onset of its growth.
alter @venb[pwl] = [ 0 0 10n 0 10.1n $vs 110.002n $vs 110.102n 0 141.25n 0 141.35n $vs ]

save v(tankp) v(tankn) v(outp) v(outn) v(vdd) v(kickdiff) vdd#branch

* first start
stop when time > 11n when v(kickdiff) > 0.3m
tran $tm 391.25n 0 $tm
let firstat = time[length(time) - 1]
let firstend = firstat + 10p
alter @vkick[pwl] = [ 0 0 $&firstat 0 $&firstend 1 109.002n 1 109.102n 0 ]
delete all

* second start
stop when time > 142.25n when v(kickdiff) > 0.3m
resume
let kickat = time[length(time) - 1]
let kickend = kickat + 10p
alter @vkick[pwl] = [ 0 0 $&firstat 0 $&firstend 1 109.002n 1 109.102n 0 $&kickat 0 $&kickend 1 ]
let kickns = 1e9 * kickat
echo "kick_ns = $&kickns"
delete all
resume

* A failed meas keeps the value set before it.
let tank = v(tankp) - v(tankn)
let swing_before = -1
let iavg = 1
meas tran swing_before pp tank from=90n to=110n
meas tran iavg avg i(vdd) from=351.25n to=391.25n
if swing_before < 0 or iavg > 0
  echo "swing before the low pulse or supply current was not measured"
  quit 1
end
let before_mv = 1000 * swing_before
echo "swing_before_mv = $&before_mv"
let idd = -1000 * iavg
echo "idd_ma = $&idd"
wrdata startup.txt v(tankp) v(tankn) v(outp) v(outn) v(vdd)
.endc
.end
