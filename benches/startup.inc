* ============================================================================
* startup.inc   start-up transient from the enable edge, shared body
* ============================================================================
* The including deck sets txlevel.

.include benches/oscillator.inc

.control
tran 2p 160n 0 2p
meas tran iavg avg i(vdd) from=120n to=160n
let idd = -1000 * iavg
echo "idd_ma = $&idd"
wrdata startup.txt v(tankp) v(tankn) v(outp) v(outn) v(vdd)
.endc
