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
* Every unit is a copy: each bit has its inverter and gate driver sized in
* proportion to its units, so the gates of all bits switch with the same delay
* and edge, and a code change moves every bit at once.
*
* The switch nodes return to vss through res_high_po in both states, so a
* code step changes no bias and each switch opens and closes with its gate
* edge alone. The first form of this bank lifted the off nodes to vdd for a
* lower off capacitance, which made a turning-on bit wait for its nodes to
* fall through the 25 ns bias time constant while a turning-off bit acted at
* once, and a code step passed through far codes.

.subckt lasquen_bank vdd vss tankp tankn code0 code1 code2 code3

* fixed part of the tank, sized from transistor runs so code 8 sits near band centre
xcfix   tankp tankn    sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9    $ 0.13 pF differential

* Per unit: one 2 um finger in each inverter device and two in each driver
* device, so every driver finger carries the same share of switch gate.
* Every finger is 2 um wide, so the drawn devices line up in two rows. Pfets
* are drawn at l=0.18, because at l=0.15 they leak about 5 nA per um at ff
* and 85 C.

* bit 0, one unit
xinvn0   codeb0  code0   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvp0   codeb0  code0   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvn0   gate0   codeb0  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdrvp0   gate0   codeb0  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbiasp0 inp0 vss     vss sky130_fd_pr__res_high_po w=0.35 l=253       $ 250 kOhm, sets the off-state loss of one unit
xbiasn0 inn0 vss     vss sky130_fd_pr__res_high_po w=0.35 l=253       $ 250 kOhm, sets the off-state loss of one unit
xunit0_0 tankp tankn inp0 inn0 gate0 vss lasquen_bank_unit

* bit 1, two units
xinvn1   codeb1  code1   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xinvp1   codeb1  code1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdrvn1   gate1   codeb1  vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xdrvp1   gate1   codeb1  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xbiasp1 inp1 vss     vss sky130_fd_pr__res_high_po w=0.35 l=126       $ 125 kOhm, half of bit 0
xbiasn1 inn1 vss     vss sky130_fd_pr__res_high_po w=0.35 l=126       $ 125 kOhm, half of bit 0
xunit1_0 tankp tankn inp1 inn1 gate1 vss lasquen_bank_unit
xunit1_1 tankp tankn inp1 inn1 gate1 vss lasquen_bank_unit

* bit 2, four units
xinvn2   codeb2  code2   vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xinvp2   codeb2  code2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xdrvn2   gate2   codeb2  vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xdrvp2   gate2   codeb2  vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xbiasp2 inp2 vss     vss sky130_fd_pr__res_high_po w=0.35 l=62.5      $ 63 kOhm, quarter of bit 0
xbiasn2 inn2 vss     vss sky130_fd_pr__res_high_po w=0.35 l=62.5      $ 63 kOhm, quarter of bit 0
xunit2_0 tankp tankn inp2 inn2 gate2 vss lasquen_bank_unit
xunit2_1 tankp tankn inp2 inn2 gate2 vss lasquen_bank_unit
xunit2_2 tankp tankn inp2 inn2 gate2 vss lasquen_bank_unit
xunit2_3 tankp tankn inp2 inn2 gate2 vss lasquen_bank_unit

* bit 3, eight units
xinvn3   codeb3  code3   vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xinvp3   codeb3  code3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xdrvn3   gate3   codeb3  vss  vss  sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xdrvp3   gate3   codeb3  vdd  vdd  sky130_fd_pr__pfet_01v8 w=32 l=0.18 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xbiasp3 inp3 vss     vss sky130_fd_pr__res_high_po w=0.35 l=31        $ 31 kOhm, eighth of bit 0
xbiasn3 inn3 vss     vss sky130_fd_pr__res_high_po w=0.35 l=31        $ 31 kOhm, eighth of bit 0
xunit3_0 tankp tankn inp3 inn3 gate3 vss lasquen_bank_unit
xunit3_1 tankp tankn inp3 inn3 gate3 vss lasquen_bank_unit
xunit3_2 tankp tankn inp3 inn3 gate3 vss lasquen_bank_unit
xunit3_3 tankp tankn inp3 inn3 gate3 vss lasquen_bank_unit
xunit3_4 tankp tankn inp3 inn3 gate3 vss lasquen_bank_unit
xunit3_5 tankp tankn inp3 inn3 gate3 vss lasquen_bank_unit
xunit3_6 tankp tankn inp3 inn3 gate3 vss lasquen_bank_unit
xunit3_7 tankp tankn inp3 inn3 gate3 vss lasquen_bank_unit

.ends lasquen_bank
