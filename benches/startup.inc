* ============================================================================
* startup.inc   start-up transient from the enable edge, shared body
* ============================================================================
* The including deck sets txlevel.

.include benches/oscillator.inc

.control
save v(tankp) v(tankn) v(outp) v(outn) v(vdd) vdd#branch
tran $tm 160.003n 0 $tm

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
