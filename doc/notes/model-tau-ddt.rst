Model transient stopped at its first steps
==========================================

The first form of model/lasquen_osc.va wrote the excess-phase lag as
``I(lag) <+ tau * ddt(V(lag))``, with tau blended between the two ranges
from the tx pin. Compiled by OpenVAF and run in the model oscillator deck
(pins through 500 ohm, kick sources in the coil path), every transient
stopped within its first nanoseconds with "Timestep too small", naming
the node ``nosc#implicit_equation_0``. OpenVAF turns the product of a
non-constant factor and ddt into an extra implicit equation, and that
equation did not converge once the tank's series sources were in the
circuit.

The lag is now written in charge form, ``I(lag) <+ ddt(tau * V(lag))``,
which compiles with no implicit equation. The two forms differ only while
tau moves, which is during a change of range, and then by a short charge
step on the lag node. Every model bench ran through after the change
(``signoff sim signoff/lasquen.toml model --corner tt`` and model_sweep).
