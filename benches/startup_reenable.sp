* startup_reenable: transmit start-up after en is low for one control clock
.param txlevel = {vdd}
.include benches/oscillator.inc

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Enable pattern
* ----------------------------------------------------------------------------
* en is high for 100 ns, the start-up limit, so the oscillation is settled at
* every corner that meets it. It then falls for one 32 MHz clock period
* (31.25 ns between the 50% points) and rises again at 141.25 ns.
alter @venb[pwl] = [ 0 0 10n 0 10.1n $vs 110n $vs 110.1n 0 141.25n 0 141.35n $vs ]

tran 2p 291.25n 0 2p

let tank = v(tankp) - v(tankn)
meas tran swing_before pp tank from=90n to=110n
let before_mv = 1000 * swing_before
echo "swing_before_mv = $&before_mv"
meas tran iavg avg i(vdd) from=251.25n to=291.25n
let idd = -1000 * iavg
echo "idd_ma = $&idd"
wrdata startup.txt v(tankp) v(tankn) v(outp) v(outn) v(vdd)
.endc
.end
