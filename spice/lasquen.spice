* ============================================================================
* lasquen.spice   oscillator macro top level
* ============================================================================

.subckt lasquen vdd vss iref en tx code0 code1 code2 code3 dr0 dr1 dr2 dr3
+ tankp tankn ctap outp outn

xbias vdd vss en tx vgn vgp iref vtailn_tx vtailp vtailp_tx
+ vcasn vcasn_tx vcasp vcasp_tx settle lasquen_bias

xgm vdd vss tankp tankn tankp tankn vgn vgp
+ iref vtailn_tx vtailp vtailp_tx vcasn vcasn_tx vcasp vcasp_tx
+ settle dr0 dr1 dr2 dr3 lasquen_gm

xbank vdd vss tankp tankn code0 code1 code2 code3 lasquen_bank
xctap vdd vss ctap en settle lasquen_ctap
xbuf  vdd vss tankp tankn iref outp outn en tx lasquen_buf


.ends lasquen
