* ============================================================================
* lasquen_bank.spice   four-bit switched MIM tank bank
* ============================================================================

* ----------------------------------------------------------------------------
* Unit cell
* ----------------------------------------------------------------------------
* Top plates (c0) face the tank, so the bottom-plate parasitic lands on the
* switch node, where it only adds to the off-state residual.

.subckt lasquen_bank_unit tankp tankn inp inn gate vss
xcp  tankp inp      sky130_fd_pr__cap_mim_m3_1 w=6.62 l=6.62                   $ 91.7 fF a side, 38 fF mean step
xcn  tankn inn      sky130_fd_pr__cap_mim_m3_1 w=6.62 l=6.62                   $ 91.7 fF a side, 38 fF mean step
xsw  inp gate inn vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8
+    ad=5.22 as=6.525 pd=38.32 ps=47.9                                         $ about 22 Ohm on, unit Q above 60 at ff and 85 C
.ends lasquen_bank_unit

* ----------------------------------------------------------------------------
* Bank
* ----------------------------------------------------------------------------
* The switch nodes of each bit return to the inverted code through res_high_po.
* An on bit holds them at vss, so the switch sees the full supply as gate drive.
* An off bit lifts them to vdd, which keeps every junction reverse biased over
* the tank swing and gives the lowest off capacitance. The resistors scale
* inversely with bit weight, so every bit has the same 25 ns bias time
* constant and the same off-state loss per unit.

.subckt lasquen_bank vdd vss tankp tankn code0 code1 code2 code3

* fixed part of the tank, sized from transistor runs so code 8 sits near band centre
xcfix   tankp tankn    sky130_fd_pr__cap_mim_m3_1 w=14.9 l=14.9    $ 0.44 pF differential, puts code 6 to 7 at 2.45 GHz at tt on the drawn transconductor with its varactors

* Inverter pfets are drawn at l=0.18, because at l=0.15 they leak about 5 nA
* per um at ff and 85 C.

* bit 0, one unit
xinvn0  codeb0 code0  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp0  codeb0 code0  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvn0  gate0 codeb0  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvp0  gate0 codeb0  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasp0 inp0 codeb0   vss sky130_fd_pr__res_high_po w=0.35 l=253                $ 250 kOhm, off-state bank Q near 75
xbiasn0 inn0 codeb0   vss sky130_fd_pr__res_high_po w=0.35 l=253                $ 250 kOhm, off-state bank Q near 75
xunit0_0 tankp tankn inp0 inn0 gate0 vss lasquen_bank_unit

* bit 1, two units
xinvn1  codeb1 code1  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp1  codeb1 code1  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvn1  gate1 codeb1  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvp1  gate1 codeb1  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasp1 inp1 codeb1   vss sky130_fd_pr__res_high_po w=0.35 l=126                $ 125 kOhm, half of bit 0
xbiasn1 inn1 codeb1   vss sky130_fd_pr__res_high_po w=0.35 l=126                $ 125 kOhm, half of bit 0
xunit1_0 tankp tankn inp1 inn1 gate1 vss lasquen_bank_unit
xunit1_1 tankp tankn inp1 inn1 gate1 vss lasquen_bank_unit

* bit 2, four units
xinvn2  codeb2 code2  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp2  codeb2 code2  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvn2  gate2 codeb2  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvp2  gate2 codeb2  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasp2 inp2 codeb2   vss sky130_fd_pr__res_high_po w=0.35 l=62.5               $ 63 kOhm, quarter of bit 0
xbiasn2 inn2 codeb2   vss sky130_fd_pr__res_high_po w=0.35 l=62.5               $ 63 kOhm, quarter of bit 0
xunit2_0 tankp tankn inp2 inn2 gate2 vss lasquen_bank_unit
xunit2_1 tankp tankn inp2 inn2 gate2 vss lasquen_bank_unit
xunit2_2 tankp tankn inp2 inn2 gate2 vss lasquen_bank_unit
xunit2_3 tankp tankn inp2 inn2 gate2 vss lasquen_bank_unit

* bit 3, eight units
xinvn3  codeb3 code3  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp3  codeb3 code3  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvn3  gate3 codeb3  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvp3  gate3 codeb3  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasp3 inp3 codeb3   vss sky130_fd_pr__res_high_po w=0.35 l=31                 $ 31 kOhm, eighth of bit 0
xbiasn3 inn3 codeb3   vss sky130_fd_pr__res_high_po w=0.35 l=31                 $ 31 kOhm, eighth of bit 0
xunit3_0 tankp tankn inp3 inn3 gate3 vss lasquen_bank_unit
xunit3_1 tankp tankn inp3 inn3 gate3 vss lasquen_bank_unit
xunit3_2 tankp tankn inp3 inn3 gate3 vss lasquen_bank_unit
xunit3_3 tankp tankn inp3 inn3 gate3 vss lasquen_bank_unit
xunit3_4 tankp tankn inp3 inn3 gate3 vss lasquen_bank_unit
xunit3_5 tankp tankn inp3 inn3 gate3 vss lasquen_bank_unit
xunit3_6 tankp tankn inp3 inn3 gate3 vss lasquen_bank_unit
xunit3_7 tankp tankn inp3 inn3 gate3 vss lasquen_bank_unit

.ends lasquen_bank
