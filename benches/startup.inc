* ============================================================================
* startup.inc   start-up transient from the enable edge, shared body
* ============================================================================
* The including deck sets txlevel. The run goes on to 560 ns, so that the
* drift windows of lasquen.measure (150 to 200 and 500 to 550 ns after the
* enable edge) lie inside it.

.include benches/oscillator.inc

.control
save v(tankp) v(tankn) v(outp) v(outn) v(vdd) v(kickdiff) vdd#branch

* kick at the onset of growth
stop when time > 11n when v(kickdiff) > 0.3m
tran $tm 560.003n 0 $tm
let kickat = time[length(time) - 1]
let kickend = kickat + 10p
alter @vkick[pwl] = [ 0 0 $&kickat 0 $&kickend 1 ]
let kickns = 1e9 * kickat
echo "kick_ns = $&kickns"
delete all
resume

* A failed meas keeps the value set before it.
let iavg = 1
meas tran iavg avg i(vdd) from=120n to=160n
if iavg > 0
  echo "supply current was not measured"
  quit 1
end
let idd = -1000 * iavg
echo "idd_ma = $&idd"
wrdata startup.txt v(tankp) v(tankn) v(outp) v(outn) v(vdd)
.endc
