* ============================================================================
* lasquen_ctap.spice   coil centre-tap bias at half the supply
* ============================================================================

.subckt lasquen_ctap vdd vss ctap en settle

* ----------------------------------------------------------------------------
* Enable and settle buffers
* ----------------------------------------------------------------------------
* Every pfet in this block is drawn at l=0.18. At l=0.15 the pfet leaks about
* 5 nA per um at ff and 85 C, which would exceed the power-down budget.

* en to the nfet gate (two stages) and the pfet gate (three stages)
xenn1   enb    en     vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenp1   enb    en     vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn2   en_n   enb    vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenp2   en_n   enb    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn3   en_p   en_n   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenp3   en_p   en_n   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* settle to the nfet gate (two stages) and the pfet gate (three stages)
* The settle switches must open together, because every picosecond that one
* leg conducts alone moves ctap by about 0.2 mV. The short nfet path is slowed
* by a weak last stage rather than a pass gate, so both delays track over
* the corners.
xstn1   settleb  settle   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstp1   settleb  settle   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstn2   settle_a settleb  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstp2   settle_a settleb  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xstn3   settle_p settle_a vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xstp3   settle_p settle_a vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.18 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xstn4   settle_n settleb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstp4   settle_n settleb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Main divider, 7.2 kOhm
* ----------------------------------------------------------------------------
* The two switches are sized for equal on-resistance at typical, so their
* drift over the corners moves ctap by about 1 mV.

xmainp  maintop en_p  vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=8
+       ad=11.6 as=14.5 pd=82.32 ps=102.9                                      $ 49 Ohm, matches the nfet
xmaint  maintop ctap  sky130_fd_pr__res_generic_po w=2 l=143.3                 $ 3.55 kOhm, 3.6 kOhm with switch
xmainb  ctap mainbot  sky130_fd_pr__res_generic_po w=2 l=143.3                 $ 3.55 kOhm, 3.6 kOhm with switch
xmainn  mainbot en_n  vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2
+       ad=2.61 as=5.22 pd=18.58 ps=37.16                                      $ 49 Ohm, matches the pfet

* ----------------------------------------------------------------------------
* Settle divider, 1.2 kOhm
* ----------------------------------------------------------------------------
* Held on by settle for about 15 ns after en rises. With the main divider in
* parallel it drives ctap from 260 Ohm, so the bypass settles from 0 V to
* within 10 mV in about 12 ns. It draws 1.5 mA once ctap has settled.

xsetp   settop settle_p vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.18 nf=8
+       ad=20.3 as=25.38 pd=142.3 ps=177.9                                     $ 28 Ohm, stronger than the nfet, it weakens more at -40 C
xsett   settop ctap   sky130_fd_pr__res_generic_po w=4 l=46.6                  $ 569 Ohm, 600 Ohm with switch
xsetb   ctap setbot   sky130_fd_pr__res_generic_po w=4 l=46.6                  $ 569 Ohm, 600 Ohm with switch
xsetn   setbot settle_n vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4
+       ad=4.06 as=6.09 pd=29.16 ps=43.74                                      $ 32 Ohm

* When the divider opens, settop falls and setbot rises to ctap. The MIM on
* setbot matches the larger pfet drain on settop, so the two charges cancel
* instead of kicking ctap up by about 6 mV.
xsetc   setbot vss    sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3                   $ 59 fF

* ----------------------------------------------------------------------------
* Bypass
* ----------------------------------------------------------------------------
* 7.6 pF is below 5 Ohm at the second harmonic (4.9 GHz), which the tank's
* common-mode current carries, and with the main divider filters supply noise
* above 12 MHz. A larger value would need a stronger settle divider.

xbyp0   ctap vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xbyp1   ctap vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xbyp2   ctap vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xbyp3   ctap vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xbyp4   ctap vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xbyp5   ctap vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* ----------------------------------------------------------------------------
* Power-down keeper
* ----------------------------------------------------------------------------
* Two matched long pfet diodes in series, each in its own well tied to its
* source, so both see the same gate voltage and ctap rests at half the supply
* with no body effect. They take a few um2 where a res_high_po divider of
* the same current would need several mm of poly. They hold ctap near half
* the supply at tt and at the slow corners only. At ff and 85 C the leakage
* into the tank nodes outweighs them, and ctap rests at 1.27 V on a 1.62 V
* supply and 1.43 V on 1.98 V, with 0.62 uA in the lower diode. The settle
* divider brings ctap to half the supply within the settle pulse, and the
* gate lines are parked at the rails, so the rest level does not reach the
* running state.

xkeept  ctap ctap   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepb  vss  vss    ctap ctap sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lasquen_ctap
