* startup_supply: transmit start-up 5 us after a 1 us supply ramp
.param txlevel = {vdd}
.include benches/oscillator.inc

* ----------------------------------------------------------------------------
* Time marker
* ----------------------------------------------------------------------------
* The run ends on a stop at 5.25 us on this node, not at tstop. Near 5 us a
* train of fixed steps drifts by attoseconds, and a breakpoint that is left
* that close ahead takes a step too short to converge.
vmark mark 0 pwl(0 0 10u 10u)

.control

* ----------------------------------------------------------------------------
* Supply ramp and enable edge
* ----------------------------------------------------------------------------
* The supply, reference and logic levels ramp from 0 V together, the code
* and DR pins through their supply-referred sources. en rises at 5 us, 4 us
* after the ramp ends.
alter @vdd[pwl]   = [ 0 0 1u $vs ]
alter @vrefon[pwl] = [ 0 0 1u 1 ]
alter @vtx[pwl]   = [ 0 0 1u $tl ]
alter @venb[pwl]  = [ 0 0 5u 0 5.0001u $vs ]

* ----------------------------------------------------------------------------
* Transient, coarse until just before the edge
* ----------------------------------------------------------------------------
* With nostepsizelimit set and no tmax given, the step is capped at a fiftieth
* of the saved span (6 ns). The run pauses 5 ns before the edge, and on resume
* the cap is recomputed without the flag, so it falls to tstep. The pause
* sits 1 ps off the step grid so that the edge is reached by a partial step,
* for the reason given at the marker.
save v(tankp) v(tankn) v(outp) v(outn) v(vdd) v(ctap) v(mark) v(kickdiff) vdd#branch
set nostepsizelimit
stop when time = 4.995001u
tran $tm 5.3u 4.9u
delete all
unset nostepsizelimit

* kick at the onset of growth
stop when time > 5.001u when v(kickdiff) > 0.3m
resume
let kickat = time[length(time) - 1]
let kickend = kickat + 10p
alter @vkick[pwl] = [ 0 0 $&kickat 0 $&kickend 1 ]
let kickns = 1e9 * kickat
echo "kick_ns = $&kickns"
delete all
stop when v(mark) > 5.25u
resume

* A failed meas keeps the value set before it.
let ctap_edge = -1
let iavg = 1
meas tran ctap_edge find v(ctap) at=5u
meas tran iavg avg i(vdd) from=5.11u to=5.15u
if ctap_edge < 0 or iavg > 0
  echo "centre tap at the edge or supply current was not measured"
  quit 1
end
let ctap_mv = 1000 * ctap_edge
echo "ctap_edge_mv = $&ctap_mv"
let idd = -1000 * iavg
echo "idd_ma = $&idd"
wrdata startup.txt v(tankp) v(tankn) v(outp) v(outn) v(vdd)
.endc
.end
