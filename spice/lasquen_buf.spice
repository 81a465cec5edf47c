* ============================================================================
* lasquen_buf.spice   tank to full-swing carrier buffer
* ============================================================================

.subckt lasquen_buf vdd vss tankp tankn vtailn outp outn en tx

* ----------------------------------------------------------------------------
* Run decode
* ----------------------------------------------------------------------------
xnand_na  run_b  en     stack  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xnand_nb  stack  tx     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xnand_pa  run_b  en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xnand_pb  run_b  tx     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xrun_n    run    run_b  vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xrun_p    run    run_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Input coupling and gate bias
* ----------------------------------------------------------------------------
* The pair gates are biased near 0.62 vdd, above the tank's vdd/2, to give the
* tail mirror headroom at ss, 1.62 V and -40 C. Every coupling capacitor has
* its bottom plate on the driven side.
xcouple_inp  gate_p tankp   sky130_fd_pr__cap_mim_m3_1 w=7 l=7                 $ 98 fF, 85 % of the tank swing reaches the gate
xcouple_inn  gate_n tankn   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xgate_rp     bias   gate_p  vss  sky130_fd_pr__res_high_po w=0.35 l=46         $ 47 k, kept high to spare the tank
xgate_rn     bias   gate_n  vss  sky130_fd_pr__res_high_po w=0.35 l=46
xbias_top    vdd    bias    vss  sky130_fd_pr__res_high_po w=0.35 l=40         $ 41 k
xbias_bot    bias   foot    vss  sky130_fd_pr__res_high_po w=0.35 l=65         $ 66 k, bias = 0.62 vdd, 17 uA
xbias_sw     foot   run     vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_gp     gate_p vss  1f                                                    $ estimated wire load
cwire_gn     gate_n vss  1f                                                    $ estimated wire load

* ----------------------------------------------------------------------------
* Differential stage
* ----------------------------------------------------------------------------
* The tail is switched in its drain so that vtailn, shared with the
* transconductor, never sees the charge of a gate being reconnected.
xtail      mirror  vtailn  vss     vss  sky130_fd_pr__nfet_01v8 w=23.26 l=0.5  nf=5 ad=4.23 as=4.23 pd=30.9 ps=30.9    $ 4.92 times the reference diode, 246 uA at tt
xtail_sw   tail    run     mirror  vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87   $ drops about 30 mV
xpair_p    drain_p gate_p  tail    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87   $ 5 um fingers, narrower ones have a higher threshold
xpair_n    drain_n gate_n  tail    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xload_p    vdd     drain_p vss  sky130_fd_pr__res_high_po w=0.35 l=4.2                                                   $ 5.1 k, 0.7 to 0.9 V pp at 0.5 V pp in
xload_n    vdd     drain_n vss  sky130_fd_pr__res_high_po w=0.35 l=4.2
cwire_dp   drain_p vss  2f                                                                                              $ estimated wire load
cwire_dn   drain_n vss  2f                                                                                              $ estimated wire load

* ----------------------------------------------------------------------------
* First inverters, AC coupled and self-biased
* ----------------------------------------------------------------------------
* The load's common mode follows the supply one for one while an inverter's
* trip point follows it by half, so each first inverter is biased at its own
* trip point through its feedback resistor. The shared header cuts their
* crossbar current when the buffer is off and the pull-downs then hold
* first_p and first_n low, which leaves outp and outn low.
xcouple_p   couple_p drain_p   sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                                       $ 72 fF, several times the inverter input
xcouple_n   couple_n drain_n   sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xfeedback_p first_p  couple_p  vss  sky130_fd_pr__res_high_po w=0.35 l=50                                               $ 51 k
xfeedback_n first_n  couple_n  vss  sky130_fd_pr__res_high_po w=0.35 l=50
xheader     first_vdd run_b vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=3.48  as=3.48  pd=24.87 ps=24.87    $ drops about 25 mV
xinv1_np    first_p  couple_p  vss        vss  sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xinv1_pp    first_p  couple_p  first_vdd  vdd  sky130_fd_pr__pfet_01v8 w=6  l=0.15 nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58   $ pfet is the weak side at ss and -40 C
xinv1_nn    first_n  couple_n  vss        vss  sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xinv1_pn    first_n  couple_n  first_vdd  vdd  sky130_fd_pr__pfet_01v8 w=6  l=0.15 nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58
xpark_p     first_p  run_b     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_n     first_n  run_b     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Second inverters
* ----------------------------------------------------------------------------
xinv2_np    second_p first_p  vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xinv2_pp    second_p first_p  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58  ps=9.58    $ ratio centres the duty cycle at ss and -40 C
xinv2_nn    second_n first_n  vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xinv2_pn    second_n first_n  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58  ps=9.58
cwire_sp    second_p vss  1f                                                                                          $ estimated wire load
cwire_sn    second_n vss  1f                                                                                          $ estimated wire load

* ----------------------------------------------------------------------------
* Weak cross-coupling
* ----------------------------------------------------------------------------
xlatch_hd   latch_vdd run_b  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
xlatch_ft   latch_vss run    vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
xlatch_np   second_n second_p latch_vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ about a fifth of the second inverter
xlatch_pp   second_n second_p latch_vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_nn   second_p second_n latch_vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_pn   second_p second_n latch_vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
xinv3_np    outp  second_p  vss  vss  sky130_fd_pr__nfet_01v8 w=4  l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58      $ 50 fF edges of 105 ps or less
xinv3_pp    outp  second_p  vdd  vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xinv3_nn    outn  second_n  vss  vss  sky130_fd_pr__nfet_01v8 w=4  l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xinv3_pn    outn  second_n  vdd  vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
cwire_op    outp  vss  3f                                                                                             $ estimated wire load
cwire_on    outn  vss  3f                                                                                             $ estimated wire load

.ends lasquen_buf
