* ============================================================================
* pins_small.spice   two-level netlist with known gate loads
* ============================================================================
* en reaches one nfet of 2 x 0.15 um and, through xinner, one pfet of
* 4 x 0.5 um. tx reaches one nfet of 1 x 0.15 um, split into two fingers.

.subckt inner vdd vss a y
xp  y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr  y vss vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends inner

.subckt top vdd vss en tx
xn  out en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+   ad=0.58 as=0.58 pd=4.58 ps=4.58                                          $ w=9 here is a comment
xnt out tx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.15 as=0.29 pd=1.5 ps=2.58
xi  vdd vss en out inner
.ends top
