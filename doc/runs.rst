Lasquen run records
===================

These runs were made outside CI with the commands given. Every figure is from
the schematic (kit models, junction areas, estimated wire loads).

1. Opened loop at slow_hot
--------------------------

Made by ``signoff sim signoff/lasquen.toml loopgain_tx --corner slow_hot`` and
the same for loopgain_listen. The bench opens the loop at the coupling caps,
loads the tank with a replica of the coupling networks, and finds the
operating code (3 at this corner). |Gm| is the loop gain over the tank
impedance at the zero-phase frequency, and its phase is the negative of the
tank's phase there.

The results are listed below.

========  =======  =========  =========  =======  =======  ==========
range     f0 GHz   gain       |Gm| mS    phase    Rp ohm   |Z| ohm
========  =======  =========  =========  =======  =======  ==========
transmit  2.450    1.54       5.30       -21.3    311      290
listen    2.467    1.21       4.05       -22.1    323      299
========  =======  =========  =========  =======  =======  ==========

2. Tank loss at the operating code
----------------------------------

Made from the loopgain_tx run folder at tt by removing one part of the opened
loop at a time in a scratch copy of run.sp and reading the parallel
resistance, 1/Re(Y), at the zero-phase frequency of 2.449 GHz. The record is
of the design before the legs moved to 0.4 V and the fixed capacitor grew,
when the operating code was 13; it was not repeated since. The coil alone
is 340 ohm (Q of 9.3 at 2.4 GHz).

The results are listed below.

=================================  ========
opened loop                        Rp, ohm
=================================  ========
complete                           296
without the buffer                 299
without the replica gate networks  299
without the bank                   309
=================================  ========

The cascode outputs, the centre-tap network and the coil's substrate network
take the rest, from 340 down to about 315 ohm. The loopgain benches print
rp_ohm at every corner: 300 ohm at tt and 311 ohm at slow_hot in transmit.

3. Start-up against the solver
------------------------------

Made by ``signoff sim signoff/lasquen.toml startup_tx --corner tt`` and again
with ``--at fine=1``, which halves the maximum time step (2 ps to 1 ps) and
divides reltol by 10 (1e-3 to 1e-4).

The results are listed below.

=======  =============  ============  ========
supply   t90, default   t90, fine     change
=======  =============  ============  ========
1.80 V   26.754 ns      26.750 ns     0.004 ns
1.62 V   22.362 ns      22.360 ns     0.002 ns
1.98 V   25.322 ns      25.318 ns     0.004 ns
=======  =============  ============  ========

t90 moves by far less than 1 ns.

4. Loop gain attempts
---------------------

The loop_gain_tx and loop_gain_listen rows are missed. Three attempts were
recorded, each at tt with the transmit and listen loop gains.

#. Legs at 0.3 V, pair devices 80 um (nmos) and 160 um (pmos), loopgain
   benches through signoff: 1.54 transmit, 1.23 listen.
#. Pair devices twice as wide with coupling caps scaled to keep kappa at 0.9,
   scratch opened-loop bench with an ideal tank: 1.83 transmit against 1.90
   before, 1.51 listen against 1.52 before. The added fold-node and gate
   capacitance cancels the higher gm/Id.
#. Legs at 0.4 V (R1, R2 and their replicas one third longer), loopgain
   benches through signoff: 1.66 transmit, 1.32 listen at tt; worst corner
   fast_hot, 1.40 transmit and 1.11 listen.

The measured |Gm| per milliampere of slice current is about 1.2 mS at tt,
against the 1.4 mS that the plan assumed, and the opened-loop phase lag is
18 to 22 degrees. Listen gain of 1.5 with 300 ohm of tank would need about
5.4 mS, which at this efficiency takes more current than the 4.5 mA listen
limit leaves (4.09 mA is drawn at tt). The rows stay in signoff/pending with
these figures.
