Start-up slowed by a code change on the enable edge
===================================================

The first form of the startup_ctrl bench released the reset of lasquen_ctrl
at 2 ns and raised en on the first clock edge at 10 ns. The logic leaves
reset at code 8 and loads the code request on every edge, so the operating
code reached the bank on the same edge as en. At tt (code 6) t90 was
33.18 ns, and at slow_hot (code 3) 40.17 ns, against 16.52 and 21.84 ns in
startup_tx. At fast_hot the code went from 8 to 10 and t90 stayed within
1 ns of startup_tx's.

The cause is the bank's bias network. A bit that turns off lifts its switch
nodes to vdd through res_high_po with a 25 ns time constant, and until they
are up the off switches still load and detune the tank. With bit 3 turning
off on the enable edge, the envelope overshot to 1.14 V, fell back to
0.72 V, and settled only as the switch nodes rose (0.3 V at 26 ns, 1.1 V at
50 ns at tt). A scratch copy of startup_tx with no logic, with the code word
stepped from 8 to 6 at the enable edge, gave 34.6 ns, so d_cosim and the
logic are not the cause.

The fix is in the use of the macro. The tag must set the code request at
least four clocks (125 ns, five bias time constants) before it raises
en_req, as the datasheet states. startup_ctrl now does so, and gives
16.40 ns at tt and 21.76 ns at slow_hot. A code change while the oscillator
runs is allowed and moves the frequency over about 25 ns.
