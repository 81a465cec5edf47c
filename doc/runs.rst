Lasquen run records
===================

These runs were made outside CI with the commands given. Every figure is from
the schematic (kit models, junction areas, estimated wire loads).

1. Opened loop at slow_hot
--------------------------

Made by ``signoff sim signoff/lasquen.toml loopgain_tx --corner slow_hot`` and
the same for loopgain_listen. The bench opens the loop at the coupling caps,
loads the tank with a replica of the coupling networks, and finds the
operating code (3 at this corner). The run was made on the design with 30
listen tail units (commit 20b0532). |Gm| is the loop gain over the tank
impedance at the zero-phase frequency, and its phase is the negative of the
tank's phase there.

The results are listed below.

========  =======  =========  =========  =======  =======  ==========
range     f0 GHz   gain       |Gm| mS    phase    Rp ohm   |Z| ohm
========  =======  =========  =========  =======  =======  ==========
transmit  2.447    1.71       5.96       -21.8    310      288
listen    2.464    1.39       4.68       -22.8    323      298
========  =======  =========  =========  =======  =======  ==========

2. Tank loss at the operating code
----------------------------------

Made by ``signoff sim signoff/lasquen.toml loopgain_tx --corner tt`` (and
loopgain_listen), then ``python3 benches/tankloss.py
build/signoff/lasquen.sim.loopgain_tx/spec/loopgain_tx/tt`` on the run
folder, on commit 20b0532. The script removes one part of the opened loop
at a time from a copy of the run deck, holds the bank at the operating code
(8 at tt) and reads the parallel resistance, 1/Re(Y), at the complete loop's
zero-phase frequency: 2.4336 GHz in transmit and 2.4502 GHz in listen.

The results are listed below.

=======================================  ==============  ============
opened loop                              transmit, ohm   listen, ohm
=======================================  ==============  ============
complete                                 299.5           312.3
without the buffer                       302.7           313.3
without the replica gate networks        304.9           318.1
without the bank                         308.1           321.8
without the transconductor's outputs     330.3           337.3
=======================================  ==============  ============

The coil alone is about 340 ohm (Q of 9.3 at 2.4 GHz, tested in
tests/test_coil.py); the centre-tap network and the coil's substrate network
take the rest. The cascode outputs are the largest single loss, 31 ohm in
transmit, where the tx slice's cascodes add to the listen slice's. The
buffer costs 3 ohm in transmit and 1 ohm in listen, where it is off.

3. Start-up against the solver
------------------------------

Made by ``signoff sim signoff/lasquen.toml startup_tx --corner tt`` and again
with ``--at fine=1``, which halves the maximum time step (2 ps to 1 ps) and
divides reltol by 10 (1e-3 to 1e-4), both on commit 20b0532.

The results are listed below.

=======  =============  ============  ========
supply   t90, default   t90, fine     change
=======  =============  ============  ========
1.80 V   25.909 ns      25.910 ns     0.001 ns
1.62 V   23.141 ns      23.139 ns     0.002 ns
1.98 V   23.716 ns      23.714 ns     0.002 ns
=======  =============  ============  ========

t90 moves by far less than 1 ns.

4. Loop gain attempts
---------------------

The loop_gain_tx and loop_gain_listen rows are missed. Four attempts were
recorded, each at tt with the transmit and listen loop gains, all on the
schematic. Attempts 1 to 3 were made on the designs of their time, up to
commit e2383d9; attempt 2's scratch bench was not kept.

#. Legs at 0.3 V, pair devices 80 um (nmos) and 160 um (pmos), loopgain
   benches through signoff: 1.54 transmit, 1.23 listen.
#. Pair devices twice as wide with coupling caps scaled to keep kappa at 0.9,
   scratch opened-loop bench with an ideal tank: 1.83 transmit against 1.90
   before, 1.51 listen against 1.52 before. The added fold-node and gate
   capacitance cancels the higher gm/Id.
#. Legs at 0.4 V (R1, R2 and their replicas one third longer), loopgain
   benches through signoff: 1.66 transmit, 1.32 listen at tt; worst corner
   fast_hot, 1.40 transmit and 1.11 listen.
#. Tail headroom raised from 0.24 to 0.36 V (gate-line replica resistors
   from 6.4 to 9.6 kOhm) and the listen tails from 24 to 30 mirror units
   (1.2 to 1.5 mA), taking the listen supply current at tt to 4.45 mA
   (doc/notes/hot-listen-gain.rst). The full sign-off run on commit
   20b0532 (``signoff run signoff/lasquen.toml -j 6``) gave:

   =========  ========  =========  ========  ========
   range      tt        slow_cold  slow_hot  fast_hot
   =========  ========  =========  ========  ========
   transmit   1.85      2.24       1.71      1.56
   listen     1.51      1.84       1.39      1.28
   =========  ========  =========  ========  ========

   loop_gain_listen is met at tt and slow_cold and missed at slow_hot and
   fast_hot; loop_gain_tx is met at slow_cold only.

The measured |Gm| in listen is 5.12 mS at tt and 4.48 mS at fast_hot, from
1.5 mA in each of the nmos and pmos pair tails, and the opened-loop phase
lag is 18 to 23 degrees. At fast_hot the tank is 287 ohm at the zero-phase
frequency, so a listen gain of 1.5 there needs about 5.2 mS, some 17% more
than measured, and with it about 17% more pair current. The listen supply
current at tt is 4.45 mA against the specification's 4.5 mA limit, so that
current is not there to move. The rows stay in signoff/pending with the best
figures above.
