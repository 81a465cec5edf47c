* ============================================================================
* lasquen_bias.spice   mirrors, replicas, gating and settle pulse
* ============================================================================
* Mirror units, shared with lasquen_gm and lasquen_buf:
*   nmos  w=5  l=0.5        carries 52.9 uA with its gate at vtailn
*   pmos  w=10 l=0.25       carries 52.9 uA with its gate at vtailp
* The reference diode is 5.4% narrower than a unit, so every unit carries
* 5.8% over the iref law that the pin carries.

.subckt lasquen_bias vdd vss en tx vgn vgp vtailn vtailn_tx vtailp vtailp_tx
+ vcasn vcasn_tx vcasp vcasp_tx settle

* ----------------------------------------------------------------------------
* Enable and range logic
* ----------------------------------------------------------------------------
xienn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xienp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibn  enbuf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xibp  enbuf enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xntp1 txenb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntp2 txenb tx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntn1 txenb en ntx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntn2 ntx   tx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xitn  txen txenb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xitp  txen txenb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Settle pulses after en rises
* ----------------------------------------------------------------------------
* settle holds the gate resistors shorted and the gate lines boosted until
* every line has reached its running level, about 35 ns at tt, 30 ns at ff
* and 85 C, 50 ns at ss and -40 C. Released earlier, the tank common mode and
* the gate lines step at the release and the coupling caps then recover
* through 40 k with a time constant near 400 ns, long after ready.
xrsd enbuf endly vss sky130_fd_pr__res_high_po w=0.35 l=276   $ 300 k
xcsd endly vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10           $ 0.2 pF, tau 60 ns
xrst endly enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ clears the delay while en is low, so a quick re-enable still gets a full pulse

xidn  endlyb endly vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidp  endlyb endly vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspa settleb en     vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspb settleb endlyb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsna settleb en     nst vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnb nst     endlyb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xson settle settleb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsop settle settleb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mboost boosts the mirror lines for the first 8 ns or so. Its resistor-fed
* nmos current misses the units' density over the supply, so the pulse is
* kept short and settle runs on well after it.
xrmd enbuf mdly vss sky130_fd_pr__res_high_po w=0.35 l=46    $ 50 k
xcmd mdly vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10           $ 0.2 pF, tau 10 ns
xrmt mdly enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn  mdlyb mdly vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdp  mdlyb mdly vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa mboostb en    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb mboostb mdlyb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna mboostb en    nmt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb nmt     mdlyb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon mboost mboostb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmop mboost mboostb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Reference and mirror lines
* ----------------------------------------------------------------------------
xdref vtailn vtailn vss vss sky130_fd_pr__nfet_01v8 w=4.728 l=0.5 nf=1 ad=1.371 as=1.371 pd=10.056 ps=10.056   $ 50 uA at 27 C, vtailn is the iref pin; 5.4% narrower than a unit, so the tails run 5.8% over the law, for loop gain, as far as the tt supply-current limit allows
xpdn  vtailn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtgtn vtailn txen  vtailn_tx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgtp vtailn txenb vtailn_tx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdt  vtailn_tx txenb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xnpr  vtailp vtailn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6    $ 52.9 uA into the pmos reference unit
* The pmos reference unit runs with its drain where the tails' drains sit,
* under a pair-finger stack on vgp, instead of as a plain diode. At l=0.25 the
* unit's output conductance is high, and a diode at 1.07 V left the pmos tails
* 20% short of their ratio at tt and 36% short at ss and -40 C.
xdpr  dprs vtailp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6    $ pmos unit, short so the tail gates charge in time
xdprc vtailp vgp dprs vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45    $ pair fingers over the unit, so its drain sits where the tails' drains sit
xpup  vtailp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtgpn vtailp txen  vtailp_tx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgpp vtailp txenb vtailp_tx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xput  vtailp_tx txen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Fast settle of the mirror lines
* ----------------------------------------------------------------------------
* While mboost is high each line gets four more mirror units, gated from the
* line itself and drained into it through a switch, so the line lands at its
* own level about five times sooner. A diode joined through its switch would
* sit a switch drop away from the line and pull the tails off their current
* for the whole pulse. The pmos units carry the reference unit's cascode on
* vgp for the same reason. The nmos boost current comes from a resistor,
* because no mirror is up yet.
xbnsw  bnr mboostb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnr   bnr vtailn vss sky130_fd_pr__res_high_po w=0.35 l=5.5                                       $ 5 k, about 200 uA at 1.8 V
xbnd   bnd vtailn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=3.62 as=3.62 pd=26.4 ps=26.4    $ four nmos units
xbndsw bnd mboost vtailn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
xbndpd bnd mboostb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xbps   bps vtailn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=3.62 as=3.62 pd=26.4 ps=26.4       $ four units, 200 uA
xbpssw vtailp mboost bps vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
xbpd   bpdd vtailp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=7.25 as=7.25 pd=52.9 ps=52.9    $ four pmos units
xbpdc  bpd vgp bpdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=12.2 as=12.2 pd=89 ps=89        $ the reference unit's cascode, four times
xbpdsn bpd mboost vtailp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
xbpdsp bpd mboostb vtailp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
xbpdpu bpd mboost vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Pair gate bias, diode replicas at 1/32 of one pair device
* ----------------------------------------------------------------------------
* The 19 k under each diode stands for the tail's drain voltage (0.36 V), so
* the tails stay in saturation at 85 C, where 0.24 V cost the listen tails 10%.
* The replicas run at the tx pairs' density (4.9 uA/um nmos, 2.1 uA/um pmos);
* the listen pairs run about 15% denser, which takes a few millivolts from the
* listen tails' drain voltage.
xgns  vgn vtailp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.25 nf=1 ad=1.087 as=1.087 pd=8.08 ps=8.08    $ 20 uA
xgnd  vgn vgn gnr vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 nf=1 ad=1.087 as=1.087 pd=8.08 ps=8.08    $ 1/32 of the 120 um pair device
xgnr  gnr gnrs vss sky130_fd_pr__res_high_po w=0.35 l=17.2    $ 19 k, 0.36 V
xgnsw gnrs en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ opens the stack in power-down
xgnpu vgn en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ parked high

xgps  vgp vtailn vss vss sky130_fd_pr__nfet_01v8 w=1.875 l=0.5 nf=1 ad=0.5437 as=0.5437 pd=4.33 ps=4.33    $ 20 uA
xgpd  vgp vgp gpr vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58    $ 1/32 of the 240 um pair device
xgpr  gpr gprs vss sky130_fd_pr__res_high_po w=0.35 l=17.2
xgpsw gprs enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6      $ opens the stack in power-down
xgppd vgp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ parked low

* 32 more copies of each replica join its gate line while settle is high,
* because the line then charges the coupling caps through the shorted gate
* resistors. Exact copies land at the running level, where the earlier
* boost of wider diodes at another density sat 40 to 70 mV away. Each copy's
* sink is switched at its gate, because a switch in its source took a
* third of its current. The lines are parked at the rails, which keeps the
* pair fingers over the reference and replica units fully on during the
* pulse; parked near half the supply, vgp starved the pmos reference at ss
* and -40 C and the mirrors ran away for the whole pulse.
xbgns  bgn bgng vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.25 nf=1 ad=1.087 as=1.087 pd=8.08 ps=8.08 mult=32 m=32    $ 32 copies of xgns, 635 uA
xbggn  vtailp settle  bgng vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
xbggp  vtailp settleb bgng vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
xbggu  bgng settle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbgnd  bgn bgn bgnr vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 nf=1 ad=1.087 as=1.087 pd=8.08 ps=8.08 mult=32 m=32     $ 32 copies of xgnd
xbgnr  bgnr vss vss sky130_fd_pr__res_high_po w=0.35 l=17.2 mult=32 m=32                                  $ 32 copies of xgnr
xbgntn bgn settle vgn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.04 as=3.04 pd=23 ps=23
xbgntp bgn settleb vgn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=3.04 as=3.04 pd=23 ps=23
xbgnpd bgn settleb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xbgps  bgp bgpg vss vss sky130_fd_pr__nfet_01v8 w=1.875 l=0.5 nf=1 ad=0.5437 as=0.5437 pd=4.33 ps=4.33 mult=32 m=32    $ 32 copies of xgps, 635 uA
xbgpgn vtailn settle  bgpg vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
xbgpgp vtailn settleb bgpg vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
xbgpgd bgpg settleb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbgpd  bgp bgp bgpr vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 mult=32 m=32    $ 32 copies of xgpd
xbgpr  bgpr vdd vss sky130_fd_pr__res_high_po w=0.35 l=17.2 mult=32 m=32                                  $ 32 copies of xgpr
xbgptn bgp settle vgp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.04 as=3.04 pd=23 ps=23
xbgptp bgp settleb vgp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=3.04 as=3.04 pd=23 ps=23
xbgppu bgp settle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Cascode gates, 1/20 replicas of the listen legs, 1/10 of the tx legs
* ----------------------------------------------------------------------------
* The pair-current sink of each replica is a pair finger on a tail unit, so it
* sits at the tail's own drain voltage and follows the pair current over the
* corners and the supply. The cascode-current sinks cannot be stacked, because
* vcasp leaves them too little drain voltage at ss and 85 C.
* Each replica cascode drains through 0.4 V of resistor, so its drain sits at
* the tank's level and drain-induced barrier lowering matches the main device.
xrcp  vdd frp sky130_fd_pr__res_generic_po w=6 l=754                                             $ 20x the 307 leg, same width so the narrow-width term tracks
xcps1c frp vgn sp1 vss sky130_fd_pr__nfet_01v8 w=5.8 l=0.15 nf=3 ad=1.121 as=1.121 pd=8.605 ps=8.605    $ pair finger over a tail unit, so the replica follows the real pair current
xcps1 sp1 vtailn vss vss sky130_fd_pr__nfet_01v8 w=3.625 l=0.5 nf=1 ad=1.052 as=1.052 pd=7.83 ps=7.83    $ In/40
xcpd  cpdd vcasp frp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.72 ps=10.72    $ 1/20 of the cascode
xcpl  cpdd vcasp vss sky130_fd_pr__res_high_po w=0.35 l=12.4                                         $ 14.4 k, drops 0.4 V so the replica sees the cascode's own Vds
xcps2 vcasp vtailn vss vss sky130_fd_pr__nfet_01v8 w=2.95 l=0.5 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48    $ Ic/40, 7% wider, so the tt listen trim (DR 9) leaves the common mode a few mV below half the supply and the supply current under its limit
xcppu vcasp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xrcn  frn vss sky130_fd_pr__res_generic_po w=6 l=754
xcns1c frn vgp sn1 vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=5 ad=2.175 as=2.175 pd=16.16 ps=16.16    $ pair fingers over a tail unit
xcns1 sn1 vtailp vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=0.25 nf=1 ad=1.812 as=1.812 pd=13.08 ps=13.08    $ Ip/40
xcnd  cndd vcasn frn vss sky130_fd_pr__nfet_01v8 w=6 l=0.18 nf=1 ad=1.305 as=1.305 pd=9.435 ps=9.435    $ 1/20 of the cascode
xcnl  vcasn cndd vss sky130_fd_pr__res_high_po w=0.35 l=12.4
xcns2 vcasn vtailp vdd vdd sky130_fd_pr__pfet_01v8 w=4.479 l=0.25 nf=1 ad=1.299 as=1.299 pd=9.538 ps=9.538    $ Ic/40, 10% narrower so the listen common mode trims to DR code 9 at tt
xcnpd vcasn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xrcpt  vdd frpt sky130_fd_pr__res_generic_po w=3.33 l=387    $ 10x the 565 tx leg
xcpts1c frpt vgn spt1 vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 nf=2 ad=1.435 as=1.435 pd=10.77 ps=10.77
xcpts1 spt1 vtailn_tx vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.5 nf=1 ad=1.087 as=1.087 pd=8.08 ps=8.08    $ In_tx/20
xcptd  cptdd vcasp_tx frpt vdd sky130_fd_pr__pfet_01v8 w=4.17 l=0.15 nf=1 ad=1.209 as=1.209 pd=8.92 ps=8.92  $ 1/10 of the tx cascode
xcptl  cptdd vcasp_tx vss sky130_fd_pr__res_high_po w=0.35 l=11.4    $ 12 k at 35 uA
xcpts2 vcasp_tx vtailn_tx vss vss sky130_fd_pr__nfet_01v8 w=3.628 l=0.5 nf=1 ad=1.052 as=1.052 pd=7.836 ps=7.836    $ Ic_tx/20
xcptpu vcasp_tx txen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xrcnt  frnt vss sky130_fd_pr__res_generic_po w=3.33 l=387
xcnts1c frnt vgp snt1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xcnts1 snt1 vtailp_tx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ Ip_tx/20
xcntd  cntdd vcasn_tx frnt vss sky130_fd_pr__nfet_01v8 w=3.34 l=0.18 nf=1 ad=0.9686 as=0.9686 pd=7.26 ps=7.26    $ 1/10 of the tx cascode
xcntl  vcasn_tx cntdd vss sky130_fd_pr__res_high_po w=0.35 l=11.4
xcnts2 vcasn_tx vtailp_tx vdd vdd sky130_fd_pr__pfet_01v8 w=5.395 l=0.25 nf=1 ad=1.565 as=1.565 pd=11.37 ps=11.37    $ Ic_tx/20, sized so the transmit common mode trims to DR code 9 at tt
xcntpd vcasn_tx txenb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cwl1 vtailn    vss 30f    $ lines run the length of the transconductor
cwl2 vtailn_tx vss 30f
cwl3 vtailp    vss 30f
cwl4 vtailp_tx vss 30f
cwl5 vcasn     vss 30f
cwl6 vcasn_tx  vss 30f
cwl7 vcasp     vss 30f
cwl8 vcasp_tx  vss 30f
cwl9 vgn       vss 30f
cwla vgp       vss 30f

.ends lasquen_bias
