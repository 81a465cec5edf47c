Transient stopped at its first step at slow_cold
================================================

In the CI run of commit 10e59ba, startup_listen and trim at slow_cold and
1.62 V stopped at the first transient step with "Timestep too small;
time = 5.82e-15", naming the logic nodes tx and en. The operating point had
converged. The same deck ran through when ngspice was started without
``set ngbehavior=hsa``, and also when the MOS capacitors on the tank nodes
were taken out, or when the transconductor was simulated finger by finger,
so the first step was only just failing to converge.

The cause was the current tolerance. oscillator.inc set abstol to 10 fA
together with vntol at 1 nV, so that the growth from a small start is
solved exactly. At -40 C the gates and junctions on the logic nodes carry
currents of that order, and Newton's iteration at the first step could not
meet 10 fA there. With abstol at 1 pA, the ngspice default, and vntol kept
at 1 nV, the failing deck ran through, and startup_listen, startup_tx and
trim at slow_cold and 1.62 V all passed in ``signoff sim``. abstol at 1 pA
is still more than six orders below the tank current at the 0.3 mV kick
threshold (about 1 uA into 270 ohm).

The failing deck was a copy of the CI run folder, run with a .spiceinit of
``set ngbehavior=hsa`` and ``set num_threads=1``; each tolerance was
changed in its copy of circuit.cir and run.sp.
