* ============================================================================
* startup.inc   start-up transient from the enable edge, shared body
* ============================================================================
* The including deck sets txlevel. fine = 1 halves the time step and divides
* reltol by 10, to show that t90 does not depend on the solver.

.param fine = 0
.include benches/oscillator.inc

vfine finenode 0 {fine}
rfine finenode 0 1meg

.control
op
set tm = 2p
if $&v(finenode) > 0.5
  set tm = 1p
  option reltol = 1e-4
end
tran $tm 160n 0 $tm
meas tran iavg avg i(vdd) from=120n to=160n
let idd = -1000 * iavg
echo "idd_ma = $&idd"
wrdata startup.txt v(tankp) v(tankn) v(outp) v(outn) v(vdd)
.endc
