* ============================================================================
* lasquen_gm.spice   complementary folded transconductor, two slices
* ============================================================================
* sensep/sensen take the coupling caps' tank side. The top level ties them to
* tankp/tankn; the loop-gain bench drives them to open the loop.

.subckt lasquen_gm vdd vss tankp tankn sensep sensen vgn vgp
+ vtailn vtailn_tx vtailp vtailp_tx vcasn vcasn_tx vcasp vcasp_tx
+ settle dr0 dr1 dr2 dr3

* ----------------------------------------------------------------------------
* Input coupling and gate bias
* ----------------------------------------------------------------------------
xccnp sensep gnp sky130_fd_pr__cap_mim_m3_1 w=33 l=33    $ 2.2 pF, kappa near 0.94 against the nmos gates
xccnn sensen gnn sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xccpp sensep gpp sky130_fd_pr__cap_mim_m3_1 w=49 l=49    $ 4.8 pF, kappa near 0.94 against the pmos gates
xccpn sensen gpn sky130_fd_pr__cap_mim_m3_1 w=49 l=49

xrbnp vgn gnp vss sky130_fd_pr__res_high_po w=0.35 l=37  $ 40 k, loads the tank by 40 k differential
xrbnn vgn gnn vss sky130_fd_pr__res_high_po w=0.35 l=37
xrbpp vgp gpp vss sky130_fd_pr__res_high_po w=0.35 l=37
xrbpn vgp gpn vss sky130_fd_pr__res_high_po w=0.35 l=37

* R_b bypass while settle is high
xsinv  settleb settle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinvp settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbnpn vgn settle  gnp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbnpp vgn settleb gnp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbnnn vgn settle  gnn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbnnp vgn settleb gnn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbppn vgp settle  gpp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbppp vgp settleb gpp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbpnn vgp settle  gpn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbpnp vgp settleb gpn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Listen slice, nmos pair folding into pmos cascodes
* ----------------------------------------------------------------------------
xmnlp fnlp gnp tnl vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=18.12 as=18.12 pd=132.2 ps=132.2    $ 0.71 mA at tt, gm/Id near 15
xmnln fnln gnn tnl vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=18.12 as=18.12 pd=132.2 ps=132.2
xmtnl tnl vtailn vss vss sky130_fd_pr__nfet_01v8 w=145 l=0.5 nf=29 ad=21.75 as=21.75 pd=158.7 ps=158.7    $ 29 mirror units, 1.41 mA at tt, drain at 0.43 V against 0.81 V on the diode

xr2lp vdd fnlp sky130_fd_pr__res_generic_po w=6 l=44.1    $ 358; with the six DR units of the tt trim (code 9), 288 for about 0.4 V at 1.3 mA
xr2ln vdd fnln sky130_fd_pr__res_generic_po w=6 l=44.1

xmcplp tankn vcasp fnlp vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.925 as=23.925 pd=174.57 ps=174.57    $ 0.61 mA at tt, l=0.15 keeps vcasp above the replica sink's saturation at ss and 85 C
xmcpln tankp vcasp fnln vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.925 as=23.925 pd=174.57 ps=174.57

* ----------------------------------------------------------------------------
* Listen slice, pmos pair folding into nmos cascodes
* ----------------------------------------------------------------------------
xmplp fplp gpp tpl vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=35.52 as=35.52 pd=259.2 ps=259.2    $ 0.60 mA at tt, gm/Id near 13
xmpln fpln gpn tpl vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=35.52 as=35.52 pd=259.2 ps=259.2
xmtpl tpl vtailp vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.25 nf=25 ad=37.7 as=37.7 pd=267.5 ps=267.5    $ 25 mirror units, 1.23 mA at tt, drain at 0.32 V like the reference unit's

xr1lp fplp vss sky130_fd_pr__res_generic_po w=6 l=37.7    $ 307 for 0.4 V at 1.3 mA
xr1ln fpln vss sky130_fd_pr__res_generic_po w=6 l=37.7

xmcnlp tankn vcasn fplp vss sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=18.12 as=18.12 pd=132.2 ps=132.2    $ 0.59 mA at tt, wide for gm/Id near 17, so the fold node keeps more of the pair current
xmcnln tankp vcasn fpln vss sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=24 ad=18.12 as=18.12 pd=132.2 ps=132.2

* ----------------------------------------------------------------------------
* DR trim, parallel conductance on the listen R2 legs
* ----------------------------------------------------------------------------
* A low bit switches its segment in. Code 0 puts 15 units of 8.9 k on each
* R2 leg and code 15 none; one unit moves the listen pmos cascode current by
* about 22 uA at tt. The nominal part trims to code 5 at ss and -40 C
* and to 12 and 13 at ff and 85 C, which leaves codes on either side for
* mismatch. Each switch is scaled with its segment, so its drop stays the
* same share of the segment's over the corners.
xsd0p vdd dr0 dd0p vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xsd0n vdd dr0 dd0n vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xsd1p vdd dr1 dd1p vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=2 ad=1.392 as=1.392 pd=10.47 ps=10.47
xsd1n vdd dr1 dd1n vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=2 ad=1.392 as=1.392 pd=10.47 ps=10.47
xsd2p vdd dr2 dd2p vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.45 ps=17.45
xsd2n vdd dr2 dd2n vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.45 ps=17.45
xsd3p vdd dr3 dd3p vdd sky130_fd_pr__pfet_01v8 w=25.6 l=0.15 nf=8 ad=4.176 as=4.176 pd=31.41 ps=31.41
xsd3n vdd dr3 dd3n vdd sky130_fd_pr__pfet_01v8 w=25.6 l=0.15 nf=8 ad=4.176 as=4.176 pd=31.41 ps=31.41

xrd0p dd0p fnlp vss sky130_fd_pr__res_high_po w=0.35 l=8      $ 8.9 k at tt
xrd0n dd0n fnln vss sky130_fd_pr__res_high_po w=0.35 l=8
xrd1p dd1p fnlp vss sky130_fd_pr__res_high_po w=0.7 l=8       $ 4.2 k
xrd1n dd1n fnln vss sky130_fd_pr__res_high_po w=0.7 l=8
xrd2p dd2p fnlp vss sky130_fd_pr__res_high_po w=1.4 l=8       $ 2.1 k
xrd2n dd2n fnln vss sky130_fd_pr__res_high_po w=1.4 l=8
xrd3p dd3p fnlp vss sky130_fd_pr__res_high_po w=2.8 l=8       $ 1.07 k
xrd3n dd3n fnln vss sky130_fd_pr__res_high_po w=2.8 l=8

* ----------------------------------------------------------------------------
* Tx slice, half the listen pair current
* ----------------------------------------------------------------------------
xmntp fntp gnp tnt vss sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64    $ 0.36 mA at tt
xmntn fntn gnn tnt vss sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
xmtnt tnt vtailn_tx vss vss sky130_fd_pr__nfet_01v8 w=75 l=0.5 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64    $ 15 units, 0.73 mA at tt

xr2tp vdd fntp sky130_fd_pr__res_generic_po w=3.33 l=38.7    $ 565 for 0.4 V at 0.7 mA
xr2tn vdd fntn sky130_fd_pr__res_generic_po w=3.33 l=38.7

xmcptp tankn vcasp_tx fntp vdd sky130_fd_pr__pfet_01v8 w=41.7 l=0.15 nf=10 ad=6.651 as=6.651 pd=49.06 ps=49.06    $ 0.32 mA at tt
xmcptn tankp vcasp_tx fntn vdd sky130_fd_pr__pfet_01v8 w=41.7 l=0.15 nf=10 ad=6.651 as=6.651 pd=49.06 ps=49.06

xmpttp fptp gpp tpt vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=22.47 as=22.47 pd=164 ps=164    $ 0.30 mA at tt
xmpttn fptn gpn tpt vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=22.47 as=22.47 pd=164 ps=164
xmtpt tpt vtailp_tx vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=12 ad=18.85 as=18.85 pd=133.8 ps=133.8    $ 12 units, 0.60 mA at tt

xr1tp fptp vss sky130_fd_pr__res_generic_po w=3.33 l=38.7
xr1tn fptn vss sky130_fd_pr__res_generic_po w=3.33 l=38.7

xmcntp tankn vcasn_tx fptp vss sky130_fd_pr__nfet_01v8 w=33.4 l=0.18 nf=20 ad=5.085 as=5.085 pd=41.16 ps=41.16    $ 0.37 mA at tt
xmcntn tankp vcasn_tx fptn vss sky130_fd_pr__nfet_01v8 w=33.4 l=0.18 nf=20 ad=5.085 as=5.085 pd=41.16 ps=41.16

* ----------------------------------------------------------------------------
* Supply-pushing varactors
* ----------------------------------------------------------------------------
* The cascodes and the pair gates load the tank less as the supply and the
* swing rise, so the frequency climbs with the supply. The nmos capacitors
* follow the tank's common mode and the pmos ones the supply less the common
* mode, so both add capacitance as the supply rises and only their
* difference follows the common mode. The nmos share holds pushing for a
* part trimmed at 1.98 V, whose common mode at ss and 85 C sits 100 mV low
* at 1.62 V. The pmos share keeps the common mode's settling after ready out
* of the frequency. l=0.15 keeps the channel's RC low, which the kit's model
* leaves out.
xvarp vss tankp vss vss sky130_fd_pr__nfet_01v8 w=550 l=0.15 nf=110 ad=84.18 as=84.18 pd=614.2 ps=614.2    $ 0.24 pF differential at ss, 85 C and 1.62 V
xvarn vss tankn vss vss sky130_fd_pr__nfet_01v8 w=550 l=0.15 nf=110 ad=84.18 as=84.18 pd=614.2 ps=614.2
xvpp  vdd tankp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=22.96 as=22.96 pd=167.5 ps=167.5      $ 0.07 pF differential at ss, 85 C and 1.62 V
xvpn  vdd tankn vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=22.96 as=22.96 pd=167.5 ps=167.5

.ends lasquen_gm
