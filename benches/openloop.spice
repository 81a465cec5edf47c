* ============================================================================
* openloop.spice   oscillator with its loop opened at the coupling caps
* ============================================================================
* The same wiring as lasquen.spice, except that the transconductor's coupling
* caps are driven from sensep/sensen. A second transconductor hangs its
* coupling networks on the tank as the replica load and sinks its own
* cascode currents into a half-supply source.

.subckt lasquen_openloop vdd vss iref en tx code0 code1 code2 code3 dr0 dr1 dr2 dr3
+ tankp tankn ctap outp outn sensep sensen

xbias vdd vss en tx vgn vgp iref vtailn_tx vtailp vtailp_tx
+ vcasn vcasn_tx vcasp vcasp_tx settle lasquen_bias

xgm vdd vss tankp tankn sensep sensen vgn vgp
+ iref vtailn_tx vtailp vtailp_tx vcasn vcasn_tx vcasp vcasp_tx
+ settle dr0 dr1 dr2 dr3 lasquen_gm

xload vdd vss sinkp sinkn tankp tankn vgn vgp
+ iref vtailn_tx vtailp vtailp_tx vcasn vcasn_tx vcasp vcasp_tx
+ settle dr0 dr1 dr2 dr3 lasquen_gm
esinkp sinkp vss ctap vss 1
esinkn sinkn vss ctap vss 1

xbank vdd vss tankp tankn code0 code1 code2 code3 lasquen_bank
xctap vdd vss ctap en settle lasquen_ctap
xbuf  vdd vss tankp tankn iref outp outn en tx lasquen_buf


.ends lasquen_openloop
